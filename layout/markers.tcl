# ==============================================================================
# markers.tcl             Resistor marker layers that Magic leaves out
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] gds.tcl]
source [file join [file dirname [file normalize [info script]]] rules.tcl]

namespace eval markers {

    # Cell name prefix and the marker layers its cells receive
    variable targets {
        rppd_   {111/0}
        rhigh_  {111/0 7/0}
    }

    # Strip layers, body on PolyRes and heads on GatPoly
    variable strips {5/0 128/0}

    # Enclosure of the strip and the largest gap closed inside an array, um
    variable enclosure  0.18
    variable gap        0.31
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

# Rectangles of the cell's own shapes on 'keys'; placed cells are not entered.
proc markers::shapes {name elements keys} {
    set rects {}
    foreach element $elements {
        set kind [dict get $element kind]
        if {$kind ni {boundary path box}} {
            continue
        }
        set type [expr {$kind eq "box" ? [dict get $element boxtype] : [dict get $element datatype]}]
        if {"[dict get $element layer]/$type" ni $keys} {
            continue
        }
        set xy [dict get $element xy]
        if {[catch {
            if {$kind eq "path"} {
                set options {}
                foreach {field default} {width 0 pathtype 0 bgnextn 0 endextn 0} {
                    lappend options [expr {[dict exists $element $field] ? [dict get $element $field] : $default}]
                }
                lappend rects {*}[gds::pathRects $xy {*}$options]
            } else {
                lappend rects {*}[gds::polygonRects $xy]
            }
        } message]} {
            error "markers: cell '$name' [string toupper $kind] at byte [dict get $element at]: $message"
        }
    }
    return $rects
}

# The strips grown by 'enclosure' with gaps below twice 'half' filled, by
# growing the union by enclosure + half and shrinking it by half again.
proc markers::cover {rects enclosure half} {
    if {![llength $rects]} {
        return {}
    }
    set grown [rules::grow $rects [expr {$enclosure + $half}]]
    return [rules::bandRects [rules::bands [rules::grow $grown [expr {-$half}]]]]
}

# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------

# Byte offset of the ENDSTR record of every cell.
proc markers::cellEnds {bytes} {
    set ends {}
    set offset 0
    set size [string length $bytes]
    while {$offset + 4 <= $size} {
        binary scan $bytes @${offset}Sucu length code
        switch -- $code {
            6 {
                binary scan $bytes @[expr {$offset + 4}]a[expr {$length - 4}] cell
                set cell [string trimright $cell "\x00"]
            }
            7 {
                dict set ends $cell $offset
            }
            4 {
                break
            }
        }
        incr offset $length
    }
    return $ends
}

proc markers::boundary {key rect} {
    lassign [split $key /] layer datatype
    lassign $rect x0 y0 x1 y1
    return [join [list \
        [gds::record BOUNDARY] \
        [gds::record LAYER 2 $layer] \
        [gds::record DATATYPE 2 $datatype] \
        [gds::record XY 3 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]] \
        [gds::record ENDEL]] ""]
}

# Adds the markers to the file in place. Every other record is copied as it
# stands, so the rest of Magic's output is kept byte for byte. Returns
# {cell key count} for each marker layer written.
proc markers::add {path} {
    variable targets
    variable strips
    variable enclosure
    variable gap

    set library [gds::read $path]
    set unit [expr {[lindex [dict get $library units] 1] * 1e6}]
    set grow [expr {round($enclosure / $unit)}]
    set half [expr {round($gap / 2.0 / $unit)}]

    set inserts {}
    set summary {}
    foreach name [dict get $library order] {
        set keys {}
        dict for {prefix layers} $targets {
            if {[string match $prefix* $name]} {
                set keys $layers
            }
        }
        if {![llength $keys]} {
            continue
        }
        set cover [markers::cover [markers::shapes $name [dict get $library cells $name] $strips] $grow $half]
        if {![llength $cover]} {
            continue
        }
        set records ""
        foreach key $keys {
            foreach rect $cover {
                append records [markers::boundary $key $rect]
            }
            lappend summary [list $name $key [llength $cover]]
        }
        dict set inserts $name $records
    }

    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    set ends [markers::cellEnds $bytes]
    set out ""
    set from 0
    set pieces {}
    dict for {name records} $inserts {
        lappend pieces [list [dict get $ends $name] $records]
    }
    foreach piece [lsort -integer -index 0 $pieces] {
        lassign $piece at records
        append out [string range $bytes $from [expr {$at - 1}]] $records
        set from $at
    }
    append out [string range $bytes $from end]

    # written beside the original and renamed, so a failed write leaves it intact
    set temporary $path.markers
    set channel [open $temporary wb]
    puts -nonewline $channel $out
    close $channel
    file rename -force $temporary $path
    return $summary
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh markers.tcl layout.gds"
        exit 2
    }
    if {[catch {markers::add [lindex $::argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    foreach entry $result {
        lassign $entry name key count
        puts "markers: $name $key, $count [expr {$count == 1 ? {rectangle} : {rectangles}}]"
    }
}
