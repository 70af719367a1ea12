# ==============================================================================
# helpers.tcl             Synthetic clocked waveforms for the tool tests
# ==============================================================================

namespace eval helpers {}

# A VOUT waveform of whole 5 us periods, high in the first half when the
# amplitude is positive, with a 0.4 us exponential edge of the settling kind.
# 'amplitudes' gives one amplitude for each period.
proc helpers::square {path amplitudes {level 1.2} {period 5e-6} {step 25e-9}} {
    set channel [open $path w]
    puts $channel " time            v(vout)"
    set half [expr {$period / 2.0}]
    set count [expr {int(round([llength $amplitudes] * $period / $step))}]
    set previous [lindex $amplitudes 0]
    set value [expr {$level - $previous}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $step}]
        set k [expr {min(int($time / $period), [llength $amplitudes] - 1)}]
        set amplitude [lindex $amplitudes $k]
        set phase [expr {$time - $k * $period}]
        set target [expr {$phase < $half ? $level + $amplitude : $level - $amplitude}]
        set value [expr {$target + ($value - $target) * exp(-$step / 0.08e-6)}]
        puts $channel [format " %.8e  %.8e" $time $value]
    }
    close $channel
}

proc helpers::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs a tool as a separate process; returns {exit-code output}.
proc helpers::run {script args} {
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status 1
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list $status $output]
    }
    return [list 0 $output]
}

# ------------------------------------------------------------------------------
# PNG reading
# ------------------------------------------------------------------------------

# Chunks {type data crc-ok} of a PNG after its signature.
proc helpers::pngChunks {bytes} {
    set result {}
    set offset 8
    while {$offset + 12 <= [string length $bytes]} {
        binary scan $bytes @${offset}Iua4 length type
        set data [string range $bytes [expr {$offset + 8}] [expr {$offset + 7 + $length}]]
        binary scan $bytes @[expr {$offset + 8 + $length}]Iu crc
        lappend result [list $type $data [expr {$crc == [zlib crc32 $type$data]}]]
        incr offset [expr {12 + $length}]
    }
    return $result
}

# Rows of the decompressed image data, each a list of "rrggbb" pixels, with
# the filter byte checked to be 0.
proc helpers::pngRows {bytes} {
    set idat ""
    foreach chunk [helpers::pngChunks $bytes] {
        lassign $chunk type data
        switch -- $type {
            IHDR {
                binary scan $data IuIu width height
            }
            IDAT {
                append idat $data
            }
        }
    }
    set raw [zlib decompress $idat]
    set stride [expr {1 + 3 * $width}]
    if {[string length $raw] != $stride * $height} {
        return "[string length $raw] bytes of image data"
    }
    set result {}
    for {set row 0} {$row < $height} {incr row} {
        binary scan $raw @[expr {$row * $stride}]cuH* filter line
        if {$filter != 0} {
            return "filter $filter on row $row"
        }
        lappend result [regexp -all -inline {.{6}} [string range $line 0 [expr {6 * $width - 1}]]]
    }
    return $result
}

proc helpers::readBinary {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}
