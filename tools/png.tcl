# ==============================================================================
# png.tcl                 8-bit RGB PNG files in pure Tcl
# ==============================================================================

namespace eval png {}

proc png::chunk {type data} {
    set crc [zlib crc32 $type$data]
    return [binary format I [string length $data]]$type$data[binary format I $crc]
}

# An 8-bit RGB image from 'pixels', width * height * 3 bytes, top row first,
# with one tEXt chunk for each keyword in 'text'. Every row is stored with
# filter 0.
proc png::rgb {width height pixels {text {}}} {
    set stride [expr {3 * $width}]
    if {$width < 1 || $height < 1 || [string length $pixels] != $stride * $height} {
        error "png: $width x $height pixels need [expr {max($stride * $height, 0)}] bytes,\
            got [string length $pixels]"
    }
    set raw ""
    for {set row 0} {$row < $height} {incr row} {
        append raw \x00 [string range $pixels [expr {$row * $stride}] [expr {($row + 1) * $stride - 1}]]
    }
    set out "\x89PNG\r\n\x1a\n"
    append out [png::chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
    dict for {keyword value} $text {
        append out [png::chunk tEXt $keyword\x00$value]
    }
    append out [png::chunk IDAT [zlib compress $raw 9]]
    append out [png::chunk IEND ""]
    return $out
}

proc png::write {path width height pixels {text {}}} {
    set bytes [png::rgb $width $height $pixels $text]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return [file size $path]
}
