# ==============================================================================
# crosstable.tcl          Writes the crossing-corner tables from bench logs
# ==============================================================================

namespace eval crosstable {
    variable blocks {
        yloop     "conveyors"
        fvf       "FVF buffers"
        intgain   "integrator"
        servo     "servo"
        core      "output core"
        supply    "bias, clkbuf, excite"
        amplitude "bias, clkbuf, excite"
    }
    variable readout {supply amplitude}
    variable failures {
        {timestep too small}
        {simulation(s) aborted}
        {error:}
        {failed!}
    }
}

source [file join [file dirname [file normalize [info script]]] figures.tcl]

# ------------------------------------------------------------------------------
# TOML tables
# ------------------------------------------------------------------------------

# The [[section]] entries of a TOML file as a list of dicts. Only the forms used
# in signoff/ are read: strings, numbers and one-line arrays.
proc crosstable::entries {path section} {
    if {![file readable $path]} {
        error "crosstable: cannot read '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    set current {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend result $current
            }
            set inside [expr {$line eq "\[\[$section\]\]"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)\s*=\s*(.*)$} $line -> key value]} {
            error "crosstable: $path:$number: cannot read '$line'"
        }
        dict set current $key [value $path $number $value]
    }
    if {$inside} {
        lappend result $current
    }
    return $result
}

proc crosstable::value {path number text} {
    if {[regexp {^"([^"]*)"} $text -> string]} {
        return $string
    }
    if {[regexp {^\[([^\]]*)\]} $text -> items]} {
        set list {}
        foreach item [split $items ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            lappend list [value $path $number $item]
        }
        return $list
    }
    regexp {^([^\s#]+)} $text -> bare
    if {![info exists bare] || !([string is double -strict $bare] || $bare in {true false})} {
        error "crosstable: $path:$number: cannot read the value '$text'"
    }
    return $bare
}

# ------------------------------------------------------------------------------
# Limits of one bench
# ------------------------------------------------------------------------------

# figure -> {unit min max corners}; a row held at every corner comes before one
# that names its corners.
proc crosstable::limits {paths bench} {
    set result {}
    foreach path $paths {
        foreach row [entries $path spec] {
            if {![dict exists $row figure]} {
                error "crosstable: a spec row in '$path' has no figure"
            }
            if {[string first $bench. [dict get $row figure]] != 0} {
                continue
            }
            set figure [string range [dict get $row figure] [string length $bench.] end]
            if {[dict exists $row stretch] && [dict get $row stretch]} {
                continue
            }
            foreach bound {min max} {
                if {[dict exists $row $bound] && ![string is double -strict [dict get $row $bound]]} {
                    error "crosstable: the $bound of '$bench.$figure' in '$path' is not a number"
                }
            }
            if {![dict exists $row min] && ![dict exists $row max]} {
                error "crosstable: '$bench.$figure' in '$path' has no bound"
            }
            set limit [dict create unit "" min "" max "" corners ""]
            foreach key {unit min max corners} {
                if {[dict exists $row $key]} {
                    dict set limit $key [dict get $row $key]
                }
            }
            if {[dict exists $result $figure] && [dict get $limit corners] ne ""} {
                continue
            }
            dict set result $figure $limit
        }
    }
    if {![dict size $result]} {
        error "crosstable: no spec row names a figure of the bench '$bench'"
    }
    return $result
}

proc crosstable::bounds {limit} {
    set min [dict get $limit min]
    set max [dict get $limit max]
    if {$min ne "" && $max ne ""} {
        set text "$min to $max"
    } elseif {$min ne ""} {
        set text "at least $min"
    } else {
        set text "at most $max"
    }
    if {[dict get $limit corners] ne ""} {
        append text " ([join [dict get $limit corners] {, }] only)"
    }
    return $text
}

# ------------------------------------------------------------------------------
# One case
# ------------------------------------------------------------------------------

# The first line of a log that says why ngspice stopped, or "". Such a run
# is void even where the deck went on to print figures from what it had.
proc crosstable::failure {path} {
    variable failures
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    foreach pattern $failures {
        foreach line $lines {
            if {[string match -nocase "*$pattern*" $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}

# Returns a list of rows {bench corner figure value unit limit status time note}.
proc crosstable::case {limitpaths bench corner path} {
    set limits [limits $limitpaths $bench]
    set rows {}
    if {![file readable $path]} {
        dict for {figure limit} $limits {
            lappend rows [list $bench $corner $figure "" [dict get $limit unit] [bounds $limit] \
                "not run" "" "no log at ``$path``"]
        }
        return $rows
    }
    set time [clock format [file mtime $path] -format "%Y-%m-%d %H:%M" -gmt 1]
    set log [figures::read crosstable $path]
    set failure [failure $path]
    dict for {figure limit} $limits {
        set unit [dict get $limit unit]
        set bounds [bounds $limit]
        if {$failure ne ""} {
            lappend rows [list $bench $corner $figure "" $unit $bounds "not run" $time "``$failure`` in ``$path``"]
            continue
        }
        if {[catch {figures::value crosstable $log $figure} value] || [regexp -nocase {nan|inf} $value]} {
            lappend rows [list $bench $corner $figure "" $unit $bounds "not run" $time \
                "no figure $figure in ``$path``"]
            continue
        }
        set shown [format %.5g $value]
        set min [dict get $limit min]
        set max [dict get $limit max]
        if {[dict get $limit corners] ne ""} {
            set status "recorded"
            set note ""
        } elseif {($min ne "" && $value < $min) || ($max ne "" && $value > $max)} {
            set status "missed"
            set note "$figure = $shown $unit against $bounds in ``$path``"
        } else {
            set status "met"
            set note ""
        }
        lappend rows [list $bench $corner $figure $shown $unit $bounds $status $time $note]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

proc crosstable::corners {path} {
    set rows [list {"Corner" "Process" "AVDD (V)" "Temperature (C)" "Resistors" "Capacitors" "HBT"}]
    foreach corner [entries $path corner] {
        set row {}
        foreach key {name process vdd temp res cap hbt} {
            if {[dict exists $corner $key]} {
                lappend row [dict get $corner $key]
            } else {
                lappend row typ
            }
        }
        lappend rows $row
    }
    return [figures::table $rows]
}

# cases: {bench corner log ...}. Returns {blocks readout misses}.
proc crosstable::tables {limitpaths cases} {
    variable blocks
    variable readout
    set header {"Block" "Bench" "Figure" "Corner" "Value" "Unit" "Limit" "Status" "Run (UTC)"}
    set tables [dict create blocks [list $header] readout [list $header]]
    set misses {}
    foreach {bench corner path} $cases {
        if {![dict exists $blocks $bench]} {
            error "crosstable: unknown bench '$bench'"
        }
        set group [expr {$bench in $readout ? "readout" : "blocks"}]
        foreach row [case $limitpaths $bench $corner $path] {
            lassign $row bench corner figure value unit limit status time note
            dict lappend tables $group [list [dict get $blocks $bench] $bench $figure $corner \
                $value $unit $limit $status $time]
            if {$status eq "missed"} {
                set miss "$bench at $corner missed: $note"
            } elseif {$status eq "not run"} {
                set miss "$bench at $corner did not run: $note"
            } else {
                continue
            }
            if {$miss ni $misses} {
                lappend misses $miss
            }
        }
    }
    return [list [figures::table [dict get $tables blocks]] \
        [figures::table [dict get $tables readout]] $misses]
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc crosstable::document {cornerpath limitpaths cases} {
    lassign [tables $limitpaths $cases] blocktable readouttable misses
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set text [join [list \
        "..  Generated by tools/crosstable.tcl from the crossing runs (make crossings)." \
        "..  Do not edit by hand." \
        "" \
        "ancvcx at the crossing corners" \
        "==============================" \
        "" \
        "The locked corners tt, ss_cold and ff_hot pair slow transistors with slow" \
        "passives, cold and the low supply, and fast transistors with fast passives," \
        "hot and the high supply. The specification's ranges also allow the crossings" \
        "below, so each block's shortest bench is run once at each of them before" \
        "the corners count as closed. The figures were written on $date by" \
        "make crossings. The run column gives the time at which each case's log" \
        "was written." \
        "" \
        "1. Corners" \
        "----------" \
        "" \
        "The crossing corners are set as below. Typ is the kit's typical model of the" \
        "device. The design has no HBT, so its corner does not bear on the figures." \
        "" \
        [corners $cornerpath] \
        "" \
        "2. Block benches" \
        "----------------" \
        "" \
        "Each block is judged by its own shortest bench against the limit of its" \
        "specification row. The output core is simulated from its extracted layout," \
        "the other blocks from their schematics." \
        "" \
        $blocktable \
        "" \
        "3. Whole-readout benches" \
        "------------------------" \
        "" \
        "The bias, clkbuf and excite cells have no bench of their own and are judged" \
        "by the shortest benches of the whole readout. The supply current is held to" \
        "its limit at tt only, so it is recorded here and not judged. These runs" \
        "simulate every block from its schematic, the output core included." \
        "" \
        $readouttable \
        "" \
        "4. Misses and failed runs" \
        "-------------------------" \
        "" \
        "" \
    ] \n]
    if {[llength $misses]} {
        append text "The cases below miss their limit or did not run. Each names its log.\n\n"
        foreach miss $misses {
            append text "- $miss\n"
        }
    } else {
        append text "Every case ran and met its limit.\n"
    }
    return [list $text [llength $misses]]
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {
        set cornerpath ""
        set limitpaths {}
        set arguments $::argv
        while {[llength $arguments] >= 2 && [lindex $arguments 0] in {-corners -limits}} {
            lassign $arguments option path
            set arguments [lrange $arguments 2 end]
            if {$option eq "-corners"} {
                set cornerpath $path
            } else {
                lappend limitpaths $path
            }
        }
        if {$cornerpath eq "" || ![llength $limitpaths] || ![llength $arguments]
                || [llength $arguments] % 3} {
            error "usage: tclsh tools/crosstable.tcl -corners TOML -limits TOML ?-limits TOML ...? BENCH CORNER LOG ?BENCH CORNER LOG ...?"
        }
        lassign [crosstable::document $cornerpath $limitpaths $arguments] text count
        puts -nonewline $text
        if {$count} {
            puts stderr "crosstable: $count case(s) missed or did not run"
            exit 1
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
