# ==============================================================================
# servotap.tcl            Current tap on the servo's plate pin
# ==============================================================================

namespace eval servotap {
    variable instance XSERVO
    variable pin EXC
}

source [file join [file dirname [file normalize [info script]]] blocksupply.tcl]

# The top with the instance's plate node renamed <pin>_<instance> and joined
# to the plate through V<instance>, so that i(v<instance>) is the current
# that the instance drives into the plate.
proc servotap::rewrite {text {path ancvcx.sp}} {
    variable instance
    variable pin
    set node ${pin}_$instance
    set source V$instance
    set cards [blocksupply::cards $text $path]

    # the one instance card and the position of its plate node
    set found {}
    foreach card $cards {
        lassign $card kind first last words
        if {$kind eq "instance" && [string equal -nocase [lindex $words 0] $instance]} {
            lappend found $card
        }
    }
    if {[llength $found] != 1} {
        error "servotap: $path holds [llength $found] instances named $instance, not one"
    }
    lassign [lindex $found 0] kind first last words
    set plain {}
    foreach word $words {
        if {[string first = $word] >= 0} {
            break
        }
        lappend plain $word
    }
    set positions {}
    for {set index 1} {$index < [llength $plain] - 1} {incr index} {
        if {[string equal -nocase [lindex $plain $index] $pin]} {
            lappend positions $index
        }
    }
    if {[llength $positions] != 1} {
        error "servotap: $path:$first: $instance meets $pin at [llength $positions] pins, not one"
    }

    # new names must be free
    set taken {}
    foreach word [regexp -all -inline {\S+} $text] {
        dict set taken [string toupper $word] 1
    }
    foreach fresh [list $node $source] {
        if {[dict exists $taken [string toupper $fresh]]} {
            error "servotap: $path: the name $fresh is already in use"
        }
    }

    # plate node of the instance
    set lines [split $text \n]
    set position 0
    for {set number $first} {$number <= $last} {incr number} {
        set pieces {}
        foreach piece [regexp -all -inline {^\+|\s+|[^\s]+} [lindex $lines $number-1]] {
            if {[regexp {^\s} $piece] || $piece eq "+"} {
                lappend pieces $piece $piece
                continue
            }
            lappend pieces $piece [expr {$position in $positions ? $node : $piece}]
            incr position
        }
        lset lines $number-1 [blocksupply::fit $pieces]
    }

    set taps [list "* servo current tap" "$source $node $pin 0" ""]
    return [blocksupply::finish $lines $taps "tools/servotap.tcl from $path (make settling)"]
}

proc servotap::main {arguments} {
    set usage "usage: tclsh tools/servotap.tcl ?-top FILE? ?-fixture FILE? OUTDIR"
    lassign [blocksupply::options $arguments $usage] top fixture arguments
    if {[llength $arguments] != 1} {
        error $usage
    }
    set target [lindex $arguments 0]
    if {![file isdirectory $target]} {
        error "servotap: '$target' is not a directory"
    }
    set copy [file tail $top]
    set netlist [rewrite [blocksupply::slurp $top] [blocksupply::shown $top]]
    set bench [blocksupply::fixture [blocksupply::slurp $fixture] [blocksupply::shown $fixture] \
        $top $target $copy tools/servotap.tcl "make settling"]
    blocksupply::spit [file join $target $copy] $netlist
    blocksupply::spit [file join $target [file tail $fixture]] $bench
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {servotap::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
