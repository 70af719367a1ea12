# ==============================================================================
# figures.tcl             Bench log figures and reStructuredText tables
# ==============================================================================

namespace eval figures {}

# Whole text of a file; the tool name prefixes the error.
proc figures::text {tool path} {
    if {![file readable $path]} {
        error "$tool: cannot read '$path'"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Blocks of a sign-off run's cells.spice as {extracted schematic}, each
# extracted one named with its tool.
proc figures::netlists {tool path} {
    set extracted {}
    set schematic {}
    foreach line [split [text $tool $path] \n] {
        if {[regexp {^\* (\w+), extracted by (.+)$} $line -> cell by]} {
            lappend extracted "$cell extracted by $by"
        } elseif {[regexp {^\* (\w+)$} $line -> cell]} {
            lappend schematic $cell
        }
    }
    if {![llength $extracted] && ![llength $schematic]} {
        error "$tool: '$path' lists no cells"
    }
    return [list $extracted $schematic]
}

# Every "name = number" line of an ngspice log, as a dict. The tool name
# prefixes each error.
# With padded set, the equals sign may carry the padding that .meas prints.
proc figures::read {tool path {padded 0}} {
    set text [text $tool $path]
    set equals [expr {$padded ? { += +} : { = }}]
    set pattern [string map [list EQUALS $equals] {^([A-Za-z_]\w*)EQUALS(\S+)\s*$}]
    set result {}
    foreach {line name value} [regexp -all -inline -line $pattern $text] {
        dict set result $name $value
    }
    return $result
}

proc figures::value {tool figures name} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "$tool: no figure '$name' in the log"
    }
    return [dict get $figures $name]
}

# Simple table from a list of rows, the first row the header.
proc figures::table {rows} {
    set widths [lrepeat [llength [lindex $rows 0]] 0]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    set number 0
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format "%-*s" $width $cell}] "  "]]
        if {$number == 0} {
            lappend lines $rule
        }
        incr number
    }
    lappend lines $rule
    return [join $lines "\n"]
}
