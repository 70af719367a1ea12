# ==============================================================================
# gds.tcl                 GDSII stream reading, writing and flattening
# ==============================================================================

namespace eval gds {
    # record type -> {name data-type}; a data type of "" is not checked
    variable records {
        0x00 {HEADER 2}       0x01 {BGNLIB 2}      0x02 {LIBNAME 6}
        0x03 {UNITS 5}        0x04 {ENDLIB 0}      0x05 {BGNSTR 2}
        0x06 {STRNAME 6}      0x07 {ENDSTR 0}      0x08 {BOUNDARY 0}
        0x09 {PATH 0}         0x0a {SREF 0}        0x0b {AREF 0}
        0x0c {TEXT 0}         0x0d {LAYER 2}       0x0e {DATATYPE 2}
        0x0f {WIDTH 3}        0x10 {XY 3}          0x11 {ENDEL 0}
        0x12 {SNAME 6}        0x13 {COLROW 2}      0x14 {TEXTNODE 0}
        0x15 {NODE 0}         0x16 {TEXTTYPE 2}    0x17 {PRESENTATION 1}
        0x18 {SPACING {}}     0x19 {STRING 6}      0x1a {STRANS 1}
        0x1b {MAG 5}          0x1c {ANGLE 5}       0x1d {UINTEGER {}}
        0x1e {USTRING {}}     0x1f {REFLIBS 6}     0x20 {FONTS 6}
        0x21 {PATHTYPE 2}     0x22 {GENERATIONS 2} 0x23 {ATTRTABLE 6}
        0x24 {STYPTABLE {}}   0x25 {STRTYPE {}}    0x26 {ELFLAGS 1}
        0x27 {ELKEY {}}       0x28 {LINKTYPE {}}   0x29 {LINKKEYS {}}
        0x2a {NODETYPE 2}     0x2b {PROPATTR 2}    0x2c {PROPVALUE 6}
        0x2d {BOX 0}          0x2e {BOXTYPE 2}     0x2f {PLEX 3}
        0x30 {BGNEXTN 3}      0x31 {ENDEXTN 3}     0x32 {TAPENUM 2}
        0x33 {TAPECODE 2}     0x34 {STRCLASS 1}    0x35 {RESERVED 3}
        0x36 {FORMAT 2}       0x37 {MASK 6}        0x38 {ENDMASKS 0}
        0x39 {LIBDIRSIZE 2}   0x3a {SRFNAME 6}     0x3b {LIBSECUR 2}
    }
    variable names {}
    variable types {}
    foreach {code entry} $records {
        lassign $entry name type
        dict set names [expr {$code}] $name
        dict set types $name [list [expr {$code}] $type]
    }
    unset code entry name type

    variable elements {BOUNDARY PATH SREF AREF TEXT NODE BOX}
}

# ------------------------------------------------------------------------------
# Eight-byte reals
# ------------------------------------------------------------------------------

# Excess-64 base-16 exponent and a 56-bit fraction, sign in the top bit.
proc gds::decodeReal {high low} {
    set sign [expr {($high >> 31) & 1}]
    set exponent [expr {($high >> 24) & 0x7f}]
    set mantissa [expr {(($high & 0xffffff) << 32) | $low}]
    set value [expr {double($mantissa) / 2.0**56 * 16.0**($exponent - 64)}]
    return [expr {$sign ? -$value : $value}]
}

proc gds::encodeReal {value} {
    if {$value == 0} {
        return [binary format x8]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2.0**56))}]
    if {$mantissa >= 2**56} {
        set mantissa [expr {$mantissa >> 4}]
        incr exponent
    }
    set high [expr {(($sign | $exponent) << 24) | ($mantissa >> 32)}]
    return [binary format II $high [expr {$mantissa & 0xffffffff}]]
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Returns a dict: units {user meter}, cells {name {element ...}} and order
# (cell names as stored). An element is a dict whose kind is boundary, path,
# sref, aref, box, text or node; its keys follow the record names in lower case.
proc gds::read {path} {
    variable names
    variable elements
    if {![file exists $path]} {
        error "gds: no such file '$path'"
    }
    if {![file readable $path] || [file isdirectory $path]} {
        error "gds: cannot read '$path'"
    }
    set channel [open $path rb]
    set bytes [::read $channel]
    close $channel
    set size [string length $bytes]
    if {$size == 0} {
        error "gds: '$path' is empty"
    }
    binary scan $bytes Sucucu length code type
    if {$size < 6 || $length != 6 || $code != 0 || $type != 2} {
        error "gds: '$path' is not a GDSII stream file (no HEADER record at byte 0)"
    }

    set library [dict create units {} cells {} order {}]
    set state start
    set cell ""
    set element {}
    set offset 0
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            error "gds: '$path' is truncated at byte $offset (partial record header)"
        }
        binary scan $bytes @${offset}Sucucu length code type
        if {$length < 4 || $length % 2} {
            error "gds: '$path' has a record of length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            error "gds: '$path' is truncated at byte $offset (record of $length bytes, [expr {$size - $offset}] left)"
        }
        if {![dict exists $names $code]} {
            error [format "gds: '%s' has an unknown record type 0x%02x at byte %d" $path $code $offset]
        }
        set name [dict get $names $code]
        set data [gds::payload $path $bytes $offset $length $name $type]
        set here $offset
        incr offset $length

        switch -- $state {
            start {
                if {$name ne "HEADER"} {
                    error "gds: '$path' does not begin with a HEADER record"
                }
                set state library
            }
            library {
                switch -- $name {
                    BGNLIB - LIBNAME - REFLIBS - FONTS - ATTRTABLE - GENERATIONS -
                    FORMAT - MASK - ENDMASKS - LIBDIRSIZE - SRFNAME - LIBSECUR -
                    PROPATTR - PROPVALUE {}
                    UNITS {
                        if {[llength $data] != 2 || [lindex $data 1] <= 0 || [lindex $data 0] <= 0} {
                            error "gds: '$path' has invalid UNITS '$data'"
                        }
                        dict set library units $data
                    }
                    BGNSTR {
                        set state cell
                        set cell ""
                    }
                    ENDLIB {
                        set ended 1
                        break
                    }
                    default {
                        error "gds: '$path' has an unexpected $name record at byte $here"
                    }
                }
            }
            cell {
                switch -- $name {
                    STRNAME {
                        set cell $data
                        if {[dict exists $library cells $cell]} {
                            error "gds: '$path' defines cell '$cell' twice"
                        }
                        dict set library cells $cell {}
                        dict lappend library order $cell
                    }
                    STRCLASS - PROPATTR - PROPVALUE {}
                    ENDSTR {
                        if {$cell eq ""} {
                            error "gds: '$path' has a structure without STRNAME at byte $here"
                        }
                        set state library
                    }
                    default {
                        if {$name ni $elements} {
                            error "gds: '$path' has an unexpected $name record at byte $here"
                        }
                        if {$cell eq ""} {
                            error "gds: '$path' has a structure without STRNAME at byte $here"
                        }
                        set element [dict create kind [string tolower $name] at $here]
                        set state element
                    }
                }
            }
            element {
                switch -- $name {
                    ENDEL {
                        gds::check $path $element
                        dict with library {
                            dict lappend cells $cell $element
                        }
                        set state cell
                    }
                    LAYER - DATATYPE - WIDTH - XY - SNAME - COLROW - TEXTTYPE -
                    PRESENTATION - STRING - STRANS - MAG - ANGLE - PATHTYPE -
                    BOXTYPE - NODETYPE - BGNEXTN - ENDEXTN - ELFLAGS - PLEX -
                    PROPATTR - PROPVALUE {
                        dict set element [string tolower $name] $data
                    }
                    default {
                        error "gds: '$path' has an unexpected $name record inside an element at byte $here"
                    }
                }
            }
        }
    }
    if {!$ended} {
        error "gds: '$path' is truncated (no ENDLIB record)"
    }

    # tape-style files are padded with zero bytes after ENDLIB
    if {[string trim [string range $bytes $offset end] "\x00"] ne ""} {
        error "gds: '$path' has data after ENDLIB at byte $offset"
    }
    if {![llength [dict get $library units]]} {
        error "gds: '$path' has no UNITS record"
    }
    return $library
}

# Decoded contents of one record, checked against its data type.
proc gds::payload {path bytes offset length name type} {
    variable types
    set expected [lindex [dict get $types $name] 1]
    if {$expected ne "" && $type != $expected} {
        error "gds: '$path' has a $name record of data type $type at byte $offset, expected $expected"
    }
    set count [expr {$length - 4}]
    set start [expr {$offset + 4}]
    switch -- $type {
        0 {
            return {}
        }
        1 - 2 {
            if {$count % 2} {
                error "gds: '$path' has a $name record of odd length at byte $offset"
            }
            set format [expr {$type == 1 ? "Su" : "S"}]
            binary scan $bytes @${start}${format}[expr {$count / 2}] values
            return $values
        }
        3 {
            if {$count % 4} {
                error "gds: '$path' has a $name record of bad length at byte $offset"
            }
            binary scan $bytes @${start}I[expr {$count / 4}] values
            return $values
        }
        5 {
            if {$count % 8} {
                error "gds: '$path' has a $name record of bad length at byte $offset"
            }
            set values {}
            for {set i 0} {$i < $count} {incr i 8} {
                binary scan $bytes @[expr {$start + $i}]IuIu high low
                lappend values [gds::decodeReal $high $low]
            }
            return $values
        }
        6 {
            binary scan $bytes @${start}a${count} text
            return [string trimright $text "\x00"]
        }
        default {
            return {}
        }
    }
}

# Fields that every element of its kind must have.
proc gds::check {path element} {
    set kind [dict get $element kind]
    set at [dict get $element at]
    set required [dict get {
        boundary {layer datatype xy} path {layer datatype xy} sref {sname xy}
        aref {sname colrow xy} box {layer boxtype xy} text {layer texttype xy}
        node {layer nodetype xy}
    } $kind]
    foreach field $required {
        if {![dict exists $element $field]} {
            error "gds: '$path' has a [string toupper $kind] without [string toupper $field] at byte $at"
        }
    }
    if {[llength [dict get $element xy]] % 2} {
        error "gds: '$path' has an XY record with an odd number of coordinates at byte $at"
    }
    set points [expr {[llength [dict get $element xy]] / 2}]
    set least [dict get {boundary 4 path 2 sref 1 aref 3 box 5 text 1 node 1} $kind]
    if {$points < $least || ($kind in {sref aref} && $points != $least)} {
        error "gds: '$path' has a [string toupper $kind] with $points points at byte $at"
    }
    if {$kind eq "aref"} {
        lassign [dict get $element colrow] columns rows
        if {[llength [dict get $element colrow]] != 2 || $columns < 1 || $rows < 1} {
            error "gds: '$path' has an AREF with COLROW '[dict get $element colrow]' at byte $at"
        }
    }
}

# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

proc gds::record {name {type 0} {values {}}} {
    variable types
    set code [lindex [dict get $types $name] 0]
    switch -- $type {
        0 {
            set data ""
        }
        1 - 2 {
            set data [binary format S* $values]
        }
        3 {
            set data [binary format I* $values]
        }
        5 {
            set data ""
            foreach value $values {
                append data [gds::encodeReal $value]
            }
        }
        6 {
            set data $values
            if {[string length $data] % 2} {
                append data "\x00"
            }
        }
    }
    return [binary format Sucucu [expr {4 + [string length $data]}] $code $type]$data
}

# Writes cells {name {element ...}} in the element form that gds::read returns.
# Boundaries are closed when their last point differs from the first.
proc gds::write {path cells {units {0.001 1e-9}}} {
    set stamp [clock format [clock seconds] -format {%Y %m %d %H %M %S} -gmt 1]
    set stamp [lmap field $stamp {scan $field %d}]
    set out [gds::record HEADER 2 600]
    append out [gds::record BGNLIB 2 [concat $stamp $stamp]]
    append out [gds::record LIBNAME 6 LIB]
    append out [gds::record UNITS 5 $units]
    dict for {name elements} $cells {
        append out [gds::record BGNSTR 2 [concat $stamp $stamp]]
        append out [gds::record STRNAME 6 $name]
        foreach element $elements {
            set kind [dict get $element kind]
            append out [gds::record [string toupper $kind]]
            set xy [dict get $element xy]
            if {$kind eq "boundary" && [lrange $xy 0 1] ne [lrange $xy end-1 end]} {
                lappend xy {*}[lrange $xy 0 1]
            }
            switch -- $kind {
                boundary {
                    append out [gds::record LAYER 2 [dict get $element layer]]
                    append out [gds::record DATATYPE 2 [dict get $element datatype]]
                }
                path {
                    append out [gds::record LAYER 2 [dict get $element layer]]
                    append out [gds::record DATATYPE 2 [dict get $element datatype]]
                    foreach {field type} {pathtype 2 width 3 bgnextn 3 endextn 3} {
                        if {[dict exists $element $field]} {
                            append out [gds::record [string toupper $field] $type [dict get $element $field]]
                        }
                    }
                }
                sref - aref {
                    append out [gds::record SNAME 6 [dict get $element sname]]
                    if {[dict exists $element strans]} {
                        append out [gds::record STRANS 1 [dict get $element strans]]
                        foreach field {mag angle} {
                            if {[dict exists $element $field]} {
                                append out [gds::record [string toupper $field] 5 [dict get $element $field]]
                            }
                        }
                    }
                    if {$kind eq "aref"} {
                        append out [gds::record COLROW 2 [dict get $element colrow]]
                    }
                }
                text {
                    append out [gds::record LAYER 2 [dict get $element layer]]
                    append out [gds::record TEXTTYPE 2 [dict get $element texttype]]
                }
            }
            append out [gds::record XY 3 $xy]
            if {$kind eq "text"} {
                append out [gds::record STRING 6 [dict get $element string]]
            }
            append out [gds::record ENDEL]
        }
        append out [gds::record ENDSTR]
    }
    append out [gds::record ENDLIB]
    set channel [open $path wb]
    puts -nonewline $channel $out
    close $channel
}

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

# Splits a closed Manhattan polygon {x y x y ...} into rectangles {x0 y0 x1 y1}
# by horizontal bands, with even-odd fill.
proc gds::polygonRects {xy} {
    if {[lrange $xy 0 1] eq [lrange $xy end-1 end]} {
        set xy [lrange $xy 0 end-2]
    }
    set count [expr {[llength $xy] / 2}]
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 1}]] x0 y0
        lassign [lrange $xy [expr {2 * $j}] [expr {2 * $j + 1}]] x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            return -code error -errorcode {GDS ANGLE} "edge ($x0,$y0)-($x1,$y1) is not Manhattan"
        }
        if {$x0 == $x1 && $y0 != $y1} {
            lappend edges [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
        }
        lappend ys $y0
    }
    set ys [lsort -real -unique $ys]

    # plain rectangles need no banding
    if {[llength $edges] == 2 && [llength $ys] == 2} {
        lassign $edges first second
        set x0 [expr {min([lindex $first 0], [lindex $second 0])}]
        set x1 [expr {max([lindex $first 0], [lindex $second 0])}]
        if {$x0 == $x1} {
            return {}
        }
        return [list [list $x0 [lindex $ys 0] $x1 [lindex $ys 1]]]
    }

    set rects {}
    set open {}
    set previous {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        set crossings {}
        foreach edge $edges {
            lassign $edge x bottom top
            if {$bottom <= $low && $top >= $high} {
                lappend crossings $x
            }
        }
        set crossings [lsort -real $crossings]
        set spans {}
        foreach {left right} $crossings {
            if {$right > $left} {
                lappend spans $left $right
            }
        }
        if {$spans eq $previous} {
            continue
        }
        foreach {left right start} $open {
            lappend rects [list $left $start $right $low]
        }
        set open {}
        foreach {left right} $spans {
            lappend open $left $right $low
        }
        set previous $spans
    }
    foreach {left right start} $open {
        lappend rects [list $left $start $right [lindex $ys end]]
    }
    return $rects
}

# Rectangles of a Manhattan path; interior corners are squared off by
# extending each segment by half the width.
proc gds::pathRects {xy width pathtype begin end} {
    set half [expr {abs($width) / 2.0}]
    if {$half == 0} {
        return {}
    }
    switch -- $pathtype {
        0 {
            set begin 0
            set end 0
        }
        2 {
            set begin $half
            set end $half
        }
        4 {}
        default {
            return -code error -errorcode {GDS PATHTYPE} "PATHTYPE $pathtype is not supported"
        }
    }
    set count [expr {[llength $xy] / 2}]
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            return -code error -errorcode {GDS ANGLE} "segment ($x0,$y0)-($x1,$y1) is not Manhattan"
        }
        set head [expr {$i == 0 ? $begin : $half}]
        set tail [expr {$i == $count - 2 ? $end : $half}]
        if {$y0 == $y1} {
            set sign [expr {$x1 >= $x0 ? 1 : -1}]
            set a [expr {$x0 - $sign * $head}]
            set b [expr {$x1 + $sign * $tail}]
            lappend rects [list [expr {min($a, $b)}] [expr {$y0 - $half}] [expr {max($a, $b)}] [expr {$y0 + $half}]]
        } else {
            set sign [expr {$y1 >= $y0 ? 1 : -1}]
            set a [expr {$y0 - $sign * $head}]
            set b [expr {$y1 + $sign * $tail}]
            lappend rects [list [expr {$x0 - $half}] [expr {min($a, $b)}] [expr {$x0 + $half}] [expr {max($a, $b)}]]
        }
    }
    return $rects
}

# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

# Cells that no other cell places.
proc gds::tops {library} {
    set placed {}
    dict for {name elements} [dict get $library cells] {
        foreach element $elements {
            if {[dict get $element kind] in {sref aref}} {
                dict set placed [dict get $element sname] 1
            }
        }
    }
    set result {}
    foreach name [dict get $library order] {
        if {![dict exists $placed $name]} {
            lappend result $name
        }
    }
    return $result
}

# Whole numbers stay integers, so that coordinates print without a fraction.
proc gds::tidy {value} {
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    return $value
}

# Transform {reflect angle dx dy}: mirror about x, rotate, then move.
proc gds::transformOf {element x y} {
    set reflect 0
    set angle 0
    if {[dict exists $element strans]} {
        set flags [dict get $element strans]
        if {$flags & 0x0006} {
            error "absolute magnification or angle (STRANS 0x[format %04x $flags]) is not supported"
        }
        set reflect [expr {($flags & 0x8000) != 0}]
    }
    if {[dict exists $element mag] && abs([dict get $element mag] - 1.0) > 1e-9} {
        error "magnification [dict get $element mag] is not supported"
    }
    if {[dict exists $element angle]} {
        set degrees [dict get $element angle]
        set quarter [expr {round($degrees / 90.0)}]
        if {abs($degrees - 90.0 * $quarter) > 1e-9} {
            error "rotation by $degrees degrees is not supported"
        }
        set angle [expr {(($quarter % 4) + 4) % 4}]
    }
    return [list $reflect $angle $x $y]
}

proc gds::transformRects {transform rects} {
    lassign $transform reflect angle dx dy
    set result {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$reflect} {
            lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1
        }
        switch -- $angle {
            0 {}
            1 { lassign [list [expr {-$y1}] $x0 [expr {-$y0}] $x1] x0 y0 x1 y1 }
            2 { lassign [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]] x0 y0 x1 y1 }
            3 { lassign [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]] x0 y0 x1 y1 }
        }
        lappend result [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    return $result
}

# Rectangles of the given "layer/datatype" keys in the coordinates of cell
# 'top', in database units. Returns a dict key -> {rect ...}.
proc gds::flatten {library top keys} {
    if {![dict exists $library cells $top]} {
        error "gds: no cell '$top' in the library"
    }
    set cache {}
    return [gds::flattenCell $library $top $keys cache {}]
}

proc gds::flattenCell {library name keys cacheName path} {
    upvar 1 $cacheName cache
    if {[dict exists $cache $name]} {
        return [dict get $cache $name]
    }
    if {$name in $path} {
        error "gds: cell '$name' places itself ([join [linsert $path end $name] { > }])"
    }
    if {![dict exists $library cells $name]} {
        error "gds: cell '[lindex $path end]' places cell '$name', which is not in the library"
    }
    lappend path $name
    set result {}
    foreach key $keys {
        dict set result $key {}
    }
    foreach element [dict get $library cells $name] {
        set kind [dict get $element kind]
        set at [dict get $element at]
        if {$kind in {boundary path box}} {
            set type [expr {$kind eq "box" ? [dict get $element boxtype] : [dict get $element datatype]}]
            set key [dict get $element layer]/$type
            if {![dict exists $result $key]} {
                continue
            }
            set xy [dict get $element xy]
            if {[catch {
                if {$kind eq "path"} {
                    set pathtype [expr {[dict exists $element pathtype] ? [dict get $element pathtype] : 0}]
                    set width [expr {[dict exists $element width] ? [dict get $element width] : 0}]
                    set begin [expr {[dict exists $element bgnextn] ? [dict get $element bgnextn] : 0}]
                    set end [expr {[dict exists $element endextn] ? [dict get $element endextn] : 0}]
                    set rects [gds::pathRects $xy $width $pathtype $begin $end]
                } else {
                    set rects [gds::polygonRects $xy]
                }
            } message]} {
                error "gds: cell '$name' [string toupper $kind] on $key at byte $at: $message"
            }
            dict lappend result $key {*}$rects
            continue
        }
        if {$kind ni {sref aref}} {
            continue
        }
        set child [gds::flattenCell $library [dict get $element sname] $keys cache $path]
        set xy [dict get $element xy]
        set origins [list [lrange $xy 0 1]]
        if {$kind eq "aref"} {
            lassign [dict get $element colrow] columns rows
            lassign $xy x0 y0 x1 y1 x2 y2
            set origins {}
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    lappend origins [list \
                        [gds::tidy [expr {$x0 + ($x1 - $x0) * $column / double($columns) + ($x2 - $x0) * $row / double($rows)}]] \
                        [gds::tidy [expr {$y0 + ($y1 - $y0) * $column / double($columns) + ($y2 - $y0) * $row / double($rows)}]]]
                }
            }
        }
        foreach origin $origins {
            if {[catch {gds::transformOf $element {*}$origin} transform]} {
                error "gds: cell '$name' [string toupper $kind] of '[dict get $element sname]' at byte $at: $transform"
            }
            dict for {key rects} $child {
                if {[llength $rects]} {
                    dict lappend result $key {*}[gds::transformRects $transform $rects]
                }
            }
        }
    }
    dict set cache $name $result
    return $result
}
