# ==============================================================================
# blocksupply.tcl         Per-block supply taps and the block current table
# ==============================================================================

namespace eval blocksupply {
    variable supply AVDD
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join [file dirname [file normalize [info script]]] figures.tcl]

proc blocksupply::slurp {path} {
    return [figures::text blocksupply $path]
}

proc blocksupply::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Top netlist
# ------------------------------------------------------------------------------

# Words of a card, less an inline comment.
proc blocksupply::words {line} {
    regsub {\s(\$|;).*$} $line {} line
    return [regexp -all -inline {\S+} $line]
}

# The top as a list of cards, each {kind first-line last-line words}, where
# kind is comment, subckt, ends, param, instance or element. Continuation
# lines join the card above them.
proc blocksupply::cards {text path} {
    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            lappend cards [list comment $number $number {}]
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            set last [lindex $cards end]
            if {![llength $cards] || [lindex $last 0] in {comment subckt ends}} {
                error "blocksupply: $path:$number: continuation of nothing: '$trimmed'"
            }
            lset cards end 2 $number
            lset cards end 3 [concat [lindex $last 3] [words [string range $trimmed 1 end]]]
            continue
        }
        set words [words $trimmed]
        set first [string tolower [lindex $words 0]]
        switch -regexp -- $first {
            {^\.subckt$} { set kind subckt }
            {^\.ends$}   { set kind ends }
            {^\.param$}  { set kind param }
            {^x}         { set kind instance }
            {^[crlvimdefghbkq]} { set kind element }
            default {
                error "blocksupply: $path:$number: cannot parse '$trimmed'"
            }
        }
        lappend cards [list $kind $number $number $words]
    }
    return $cards
}

# Checks the cards; returns {name instances}, instances a list of
# {instance block node-indices} with the indices of the supply nodes.
proc blocksupply::top {text {path ancvcx.sp}} {
    variable supply
    set name ""
    set state before
    set instances {}
    foreach card [cards $text $path] {
        lassign $card kind first last words
        set where "$path:$first"
        switch $kind {
            comment {}
            subckt {
                if {$state ne "before" || [llength $words] < 3} {
                    error "blocksupply: $where: cannot parse '[join $words]'"
                }
                set name [lindex $words 1]
                if {[string toupper $supply] ni [lmap port [lrange $words 2 end] {string toupper $port}]} {
                    error "blocksupply: $where: $name has no port $supply"
                }
                set state inside
            }
            ends {
                if {$state ne "inside"} {
                    error "blocksupply: $where: .ends outside a subcircuit"
                }
                set state after
            }
            instance {
                if {$state ne "inside"} {
                    error "blocksupply: $where: [lindex $words 0] outside the subcircuit"
                }
                set plain {}
                foreach word $words {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend plain $word
                }
                set rest [lrange $words [llength $plain] end]
                if {[llength $plain] < 3 || [llength [lsearch -all -inline -not -regexp $rest {^[^=]+=[^=]+$}]]} {
                    error "blocksupply: $where: cannot parse '[join $words]'"
                }
                set nodes {}
                for {set index 1} {$index < [llength $plain] - 1} {incr index} {
                    if {[string equal -nocase [lindex $plain $index] $supply]} {
                        lappend nodes $index
                    }
                }
                if {![llength $nodes]} {
                    error "blocksupply: $where: [lindex $words 0] is not on $supply"
                }
                lappend instances [list [lindex $words 0] [lindex $plain end] $nodes]
            }
            param - element {
                if {$state ne "inside" || [llength $words] < 3 && $kind eq "element"} {
                    error "blocksupply: $where: cannot parse '[join $words]'"
                }
            }
        }
    }
    if {$state ne "after"} {
        error "blocksupply: $path: no complete .subckt ... .ends"
    }
    if {![llength $instances]} {
        error "blocksupply: $path: no X line in $name"
    }
    return [list $name $instances]
}

# The top with each instance on a supply net of its own, AVDD_<instance>, fed
# from AVDD through V<instance>.
proc blocksupply::rewrite {text {path ancvcx.sp}} {
    variable supply
    lassign [top $text $path] name instances
    set lines [split $text \n]

    # new names must be free
    set taken {}
    foreach word [regexp -all -inline {\S+} $text] {
        dict set taken [string toupper $word] 1
    }
    foreach instance $instances {
        set instance [lindex $instance 0]
        foreach fresh [list ${supply}_$instance V$instance] {
            if {[dict exists $taken [string toupper $fresh]]} {
                error "blocksupply: $path: the name $fresh is already in use"
            }
        }
    }

    # supply nodes of each instance
    set index 0
    foreach card [cards $text $path] {
        lassign $card kind first last words
        if {$kind ne "instance"} {
            continue
        }
        lassign [lindex $instances $index] instance block nodes
        incr index
        set position 0
        for {set number $first} {$number <= $last} {incr number} {
            set line [lindex $lines $number-1]
            set pieces {}
            foreach piece [regexp -all -inline {^\+|\s+|[^\s]+} $line] {
                if {[regexp {^\s} $piece] || $piece eq "+"} {
                    lappend pieces $piece $piece
                    continue
                }
                if {$position in $nodes} {
                    lappend pieces $piece ${supply}_$instance
                } else {
                    lappend pieces $piece $piece
                }
                incr position
            }
            lset lines $number-1 [fit $pieces]
        }
    }

    # taps just ahead of .ends
    set width [tcl::mathfunc::max {*}[lmap instance $instances {string length [lindex $instance 0]}]]
    set taps [list "* block supply taps"]
    foreach instance $instances {
        set instance [lindex $instance 0]
        lappend taps [format "%-*s %-*s %-*s 0" [expr {$width + 1}] V$instance \
            [string length $supply] $supply [expr {$width + [string length $supply] + 1}] ${supply}_$instance]
    }
    lappend taps ""
    return [finish $lines $taps "tools/blocksupply.tcl from $path (make supply-blocks)"]
}

# The top's lines with the taps just ahead of .ends, under a header that
# names the generator.
proc blocksupply::finish {lines taps generator} {
    set ends [lsearch -regexp $lines {(?i)^\s*\.ends\M}]
    set lines [linsert $lines $ends {*}$taps]
    set header [list "* Generated by $generator." "* Do not edit by hand."]
    return [join [concat $header $lines] \n]
}

# Rejoins the pieces of a line from {old new ...}, taking back from the next
# runs of blanks what longer names added, so that later columns stay put.
proc blocksupply::fit {pieces} {
    set text ""
    set drift 0
    foreach {old new} $pieces {
        if {[regexp {^\s+$} $new] && $drift > 0} {
            set cut [expr {min($drift, [string length $new] - 1)}]
            set new [string range $new $cut end]
        }
        append text $new
        set drift [expr {$drift + [string length $new] - [string length $old]}]
    }
    return $text
}

# ------------------------------------------------------------------------------
# Fixture
# ------------------------------------------------------------------------------

proc blocksupply::relative {folder file} {
    set from [file split [file normalize $folder]]
    set to [file split [file normalize $file]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to] &&
           [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    return [file join {*}[lrepeat [expr {[llength $from] - $common}] ..] {*}[lrange $to $common end]]
}

# The fixture with its include of the top pointing to the rewritten copy and
# every other include taken from the new folder.
proc blocksupply::fixture {text path top folder copy {maker "tools/blocksupply.tcl"} {purpose "make supply-blocks"}} {
    variable root
    set top [file normalize $top]
    set here [file dirname [file normalize [file join $root $path]]]
    set found 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.inc\w*\s+)(['"]?)([^'"\s]+)(['"]?)(.*)$} $line -> card open file close rest]} {
            set target [file normalize [file join $here $file]]
            if {$target eq $top} {
                set file $copy
                incr found
            } else {
                set file [relative $folder $target]
            }
            set line $card$open$file$close$rest
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "blocksupply: $path includes [file tail $top] $found times, not once"
    }
    set header [list \
        "* Generated by $maker from $path ($purpose)." \
        "* Do not edit by hand."]
    return [join [concat $header $lines] \n]
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# Currents in uA by block, in the order of the top: a list of
# {block instances current}, and the total and the sum of the blocks.
proc blocksupply::currents {toptext figures} {
    lassign [top $toptext] name instances
    set total [figures::value blocksupply $figures total_ua]
    if {$total <= 0} {
        error "blocksupply: total_ua is $total, not a current drawn from the supply"
    }
    set blocks {}
    set amounts {}
    set sum 0.0
    foreach instance $instances {
        lassign $instance instance block
        set current [figures::value blocksupply $figures [string tolower $instance]_ua]
        if {$current <= 0} {
            error "blocksupply: [string tolower $instance]_ua is $current, not a current drawn from the supply"
        }
        dict lappend blocks $block $instance
        if {![dict exists $amounts $block]} {
            dict set amounts $block 0.0
        }
        dict set amounts $block [expr {[dict get $amounts $block] + $current}]
        set sum [expr {$sum + $current}]
    }
    set error [expr {100.0 * ($sum - $total) / $total}]
    if {abs($error) > 0.5} {
        error [format "blocksupply: the blocks add up to %.2f uA against a total of %.2f uA (%+.2f%%)" $sum $total $error]
    }
    set rows {}
    dict for {block names} $blocks {
        lappend rows [list $block $names [dict get $amounts $block]]
    }
    return [list $rows $total $sum]
}

proc blocksupply::table {toptext figures} {
    lassign [currents $toptext $figures] blocks total sum
    set rows [list {Block Instances "Current (uA)" "Share (%)"}]
    foreach block $blocks {
        lassign $block name instances current
        lappend rows [list $name [join $instances ", "] [format %.1f $current] \
            [format %.1f [expr {100.0 * $current / $total}]]]
    }
    lappend rows [list "Total (AVDD)" "" [format %.1f $total] 100.0]
    return [figures::table $rows]
}

# Corner, supply and temperature from the deck that signoff wrote beside the log.
proc blocksupply::run {log} {
    set deck [file join [file dirname $log] run.sp]
    if {![regexp -line {^\* run at (\S+), (\S+ V), (\S+ C)$} [slurp $deck] -> corner supply temperature]} {
        error "blocksupply: no '* run at' line in '$deck'"
    }
    return [list $corner $supply $temperature]
}

proc blocksupply::document {toptext log} {
    set figures [figures::read blocksupply $log]
    set table [table $toptext $figures]
    lassign [currents $toptext $figures] blocks total sum
    lassign [run $log] corner supply temperature
    set date [clock format [file mtime $log] -format %Y-%m-%d -gmt 1]
    set lines [list \
        "..  Generated by tools/blocksupply.tcl from the blocksupply bench (make supply-blocks)." \
        "..  Do not edit by hand." \
        "" \
        "Supply current by block" \
        "=======================" \
        "" \
        "The table gives the mean current that each block draws from AVDD over five" \
        "whole clock periods, 25 to 30 us after the settled bench start." \
        "" \
        $table \
        "" \
        [format "The blocks add up to %.1f uA, within %.2f%% of the current of the supply" $sum [expr {max(abs(100.0 * ($sum - $total) / $total), 0.01)}]] \
        "source. The output core's row includes its own three conveyors. The" \
        "reference current at IREF and the clock drive come from outside the IP and" \
        "are not included." \
        "" \
        "The figures come from make supply-blocks, run on $date at corner $corner," \
        "$supply and $temperature with x = 0.9 and Cp = 10 pF, with the blocks on schematics" \
        "and the output core extracted from its layout."]
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# A path as the project names it, from its root where it lies inside.
proc blocksupply::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# -top and -fixture ahead of the other arguments; returns {top fixture rest}.
proc blocksupply::options {arguments usage} {
    variable root
    set top [file join $root circuit ancvcx.sp]
    set fixture [file join $root benches fixture.sp]
    while {[string match -* [lindex $arguments 0]] && [llength $arguments] > 1} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -top     { set top $value }
            -fixture { set fixture $value }
            default  { error $usage }
        }
    }
    return [list $top $fixture $arguments]
}

proc blocksupply::main {arguments} {
    variable root
    set usage "usage: tclsh tools/blocksupply.tcl netlist ?-top FILE? ?-fixture FILE? OUTDIR\n       tclsh tools/blocksupply.tcl table ?-top FILE? LOG"
    set command [lindex $arguments 0]
    lassign [options [lrange $arguments 1 end] $usage] top fixture arguments
    if {[llength $arguments] != 1 || $command ni {netlist table}} {
        error $usage
    }
    set target [lindex $arguments 0]
    if {$command eq "netlist"} {
        if {![file isdirectory $target]} {
            error "blocksupply: '$target' is not a directory"
        }
        set copy [file tail $top]
        set netlist [rewrite [slurp $top] [shown $top]]
        set bench [fixture [slurp $fixture] [shown $fixture] $top $target $copy]
        spit [file join $target $copy] $netlist
        spit [file join $target [file tail $fixture]] $bench
    } else {
        puts [document [slurp $top] $target]
    }
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {blocksupply::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
