# ==============================================================================
# outcore.tcl             Drawn output core from the kit's generators
# ==============================================================================

set out [lindex $argv end]
if {![string match *.gds $out]} { set out build/layout/outcore.gds }

drc off
snap internal
units microns
gds readonly false

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# track and riser width
set tw 0.39

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}

proc hwire {layer y x0 x1} {
    global tw
    rect $layer [expr {$x0 - $tw/2}] [expr {$y - $tw/2}] [expr {$x1 + $tw/2}] [expr {$y + $tw/2}]
}

proc vwire {layer x y0 y1} {
    global tw
    rect $layer [expr {$x - $tw/2}] [expr {$y0 - $tw/2}] [expr {$x + $tw/2}] [expr {$y1 + $tw/2}]
}

# via stack between two metal levels (1 to 6) at one point
proc stack {x y lo hi} {
    set cuts {via1 via2 via3 via4 via5}
    set size {0.39 0.39 0.39 0.5 0.7}
    for {set level $lo} {$level < $hi} {incr level} {
        set half [expr {[lindex $size [expr {$level - 1}]] / 2.0}]
        if {$level == 5} {
            rect m5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
            rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
        }
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# M4 riser joining M3 tracks at the listed heights
proc riser {x args} {
    set ys [lsort -real $args]
    vwire m4 $x [lindex $ys 0] [lindex $ys end]
    foreach y $ys { stack $x $y 3 4 }
}

# substrate or well tie strip, horizontal or vertical by its shape
proc tie {kind x0 y0 x1 y1} {
    if {$kind eq "p"} { set diff hvpsubdiff; set cont hvpsubdiffcont } else { set diff hvnsubdiff; set cont hvnsubdiffcont }
    rect $diff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set yc [expr {($y0 + $y1) / 2.0}]
        rect $cont [expr {$x0 + 0.07}] [expr {$yc - 0.08}] [expr {$x1 - 0.07}] [expr {$yc + 0.08}]
        rect m1 [expr {$x0 + 0.02}] [expr {$yc - 0.13}] [expr {$x1 - 0.02}] [expr {$yc + 0.13}]
    } else {
        set xc [expr {($x0 + $x1) / 2.0}]
        rect $cont [expr {$xc - 0.08}] [expr {$y0 + 0.07}] [expr {$xc + 0.08}] [expr {$y1 - 0.07}]
        rect m1 [expr {$xc - 0.13}] [expr {$y0 + 0.02}] [expr {$xc + 0.13}] [expr {$y1 - 0.02}]
    }
}

# ------------------------------------------------------------------------------
# Device units
# ------------------------------------------------------------------------------

# a kit generator's cell, made once for each parameter set and placed by its centre
array set made {}
proc place {gen params x y} {
    global made
    set key [list $gen $params]
    if {![info exists made($key)]} {
        set before [cellname list allcells]
        box values 0 0 0 0
        magic::gencell sg13g2::$gen scratch {*}$params
        foreach cell [cellname list allcells] {
            if {[lsearch -exact $before $cell] < 0 && [string match ${gen}_* $cell]} { set made($key) $cell }
        }
        select cell scratch
        delete
    }
    box values $x $y $x $y
    getcell $made($key) child 0 0 parent $x $y
}

# A unit is a single finger with its gate contact on top only, so source and
# drain can leave downwards.
array set unit {}

proc mos {name type w l x y} {
    global unit
    set gen [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    place $gen [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0] $x $y
    set half [expr {$l / 2.0}]
    set unit($name) [dict create x $x y $y w $w l $l \
        D [expr {$x - $half - 0.19}] S [expr {$x + $half + 0.19}] \
        bot [expr {$y - $w / 2.0}] top [expr {$y + $w / 2.0}] \
        padhalf [expr {max($half - 0.11, 0.15)}]]
}

proc u {name key} {
    global unit
    return [dict get $unit($name) $key]
}

# source or drain to an M3 track at height y, inside the finger or below it
proc sd {name term y} {
    set x [u $name $term]
    if {$y < [u $name bot] + 0.3} {
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {[u $name bot] + 0.3}]
    }
    stack $x $y 2 3
}

# gate pad up to an M2 bus at height y
proc gate {name y} {
    set x [u $name x]
    rect m2 [expr {$x - 0.15}] [expr {[u $name top] + 0.2}] [expr {$x + 0.15}] [expr {$y + 0.195}]
}

# gates of a row joined by a raised M2 bus, clear of the diffusion strips
proc gatebus {names} {
    set first [lindex $names 0]
    set last [lindex $names end]
    set y [expr {[u $first top] + 0.4}]
    rect m2 [expr {[u $first x] - [u $first padhalf]}] [expr {$y - 0.195}] \
        [expr {[u $last x] + [u $last padhalf]}] [expr {$y + 0.195}]
    return $y
}

# gate tied to the source (dummy) or to the drain (diode) in Metal1
proc gatetie {name term} {
    set x [u $name x]
    set xs [u $name $term]
    set top [u $name top]
    if {$term eq "S"} {
        rect m1 $x [expr {$top - 0.02}] [expr {$xs + 0.15}] [expr {$top + 0.325}]
    } else {
        rect m1 [expr {$xs - 0.15}] [expr {$top - 0.02}] $x [expr {$top + 0.325}]
    }
    rect m1 [expr {$xs - 0.15}] [expr {$top - 0.4}] [expr {$xs + 0.15}] [expr {$top + 0.325}]
}

# a row of units at one pitch; names of "dummy" become dummies
proc row {prefix type w l x0 pitch y names} {
    set placed {}
    set i 0
    foreach name $names {
        set unitname ${prefix}$i
        mos $unitname $type $w $l [expr {$x0 + $i * $pitch}] $y
        lappend placed $unitname $name
        incr i
    }
    return $placed
}

# source and drain tracks of a row, 0.9 um apart around its centre line
proc tracks {y count} {
    set offsets [lrange {-2.7 -1.8 -0.9 0.0 0.9 1.8 2.7} 0 [expr {$count - 1}]]
    return [lmap offset $offsets {expr {$y + $offset}}]
}

# ------------------------------------------------------------------------------
# Passive units
# ------------------------------------------------------------------------------

# A resistor of 'count' equal strips in series in one guard ring, whose Activ
# starts at y0. The strips are joined on top and below in turn, so both ends
# leave below for an even count. Returns the strip x, the height of the lower
# pads and the x of the ring's left side.
proc strips {kind w l count x y0} {
    set length [expr {$l / double($count)}]
    set y [expr {$y0 + 1.14 + $length / 2.0}]
    place $kind [list w $w l $length nx $count bar 0 guard 1 snake 0] $x $y
    set pitch [expr {$w + 0.48}]
    set span [expr {$count * $pitch - 0.48}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$x - $span / 2.0 + $w / 2.0 + $i * $pitch}]
    }
    set padhi [expr {$y + $length / 2.0 + 0.24}]
    set padlo [expr {$y - $length / 2.0 - 0.24}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set pad [expr {$i % 2 ? $padlo : $padhi}]
        rect m1 [expr {[lindex $xs $i] - 0.3}] [expr {$pad - 0.145}] \
            [expr {[lindex $xs $i+1] + 0.3}] [expr {$pad + 0.145}]
    }
    return [list $xs $padlo [expr {$x - $span / 2.0 - 0.56}]]
}

# MIM units in a grid from the corner (x0, y0) on one Metal5 plate, their top
# plates strapped on TopMetal1. Returns the unit centres, lowest row first,
# and the far corner of the plate.
proc mim {side count x0 y0} {
    set columns [expr {int(ceil(sqrt($count)))}]
    set rows [expr {($count + $columns - 1) / $columns}]
    set pitch [expr {$side + 1.4}]
    set half [expr {$side / 2.0 + 0.6}]
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $half + ($i % $columns) * $pitch}]
        set y [expr {$y0 + $half + ($i / $columns) * $pitch}]
        place cap_cmim [list w $side l $side] $x $y
        lappend centres [list $x $y]
    }
    set x1 [expr {$x0 + 2 * $half + (min($count, $columns) - 1) * $pitch}]
    set y1 [expr {$y0 + 2 * $half + ($rows - 1) * $pitch}]
    rect m5 $x0 $y0 $x1 $y1

    set reach [expr {$side / 2.0 - 1.0}]
    for {set i 1} {$i < $count} {incr i} {
        lassign [lindex $centres $i] x y
        if {$i % $columns} {
            lassign [lindex $centres $i-1] xa
            rect m6 [expr {$xa + $reach}] [expr {$y - 1.0}] [expr {$x - $reach}] [expr {$y + 1.0}]
        } else {
            lassign [lindex $centres $i-$columns] x ya
            rect m6 [expr {$x - 1.0}] [expr {$ya + $reach}] [expr {$x + 1.0}] [expr {$y - $reach}]
        }
    }
    return [list $centres $x1 $y1]
}

# ------------------------------------------------------------------------------
# Conveyor cells
# ------------------------------------------------------------------------------

# Ports leave on M4 risers at these x, down to the cell's lower edge at y = 0.
# A cell with two outputs takes XA and XB, one with a single output X.
array set portx {
    AVSS 0.8   Y 7.4   X 8.2   XA 8.2   XB 9.0   NB 12.2   NC 13.0   PC 13.8
    PB   44.0  AVDD 46.0   Z 66.5
}

# VCII4's FVF compensation: resistor kind, width and length, and the side and
# number of its MIM units
array set fvfcomp {
    kind  rppd    w 1    l 40
    side  30      units  2
}

# one track height for each output, from index 'first' of a row's tracks
proc per_output {outputs heights first} {
    set result {}
    foreach output $outputs y [lrange $heights $first end] {
        if {$output ne ""} { dict set result $output $y }
    }
    return $result
}

# Regulated Y input and Y-to-X mirror of a conveyor with the given outputs.
# Every mirror and sink row takes one centroid order between dummies, the Y
# branch outside and the outputs inside. Returns the cell's width and the
# heights that a Z buffer beside it uses.
proc conveyor_rows {outputs} {
    global portx
    set order [concat Y $outputs]
    set order [concat dummy $order [lreverse $order] dummy]
    set count [llength $outputs]
    set last [expr {[llength $order] - 2}]

    # --- Y input NMOS, source and drain tracks below, gate tracks above -------

    set yo 8.0
    lassign {7.2 6.3 5.4 4.5 3.6} tD tY tG tAVSS tpcx
    foreach {name w l x} {m1a 10 0.5 2.0  m1b 10 0.5 4.6  m1c 10 0.5 7.2  m1d 10 0.5 9.8
                          m2 1 4 14.0  mnx 2 2 19.0} {
        mos $name n $w $l $x [expr {$yo + $w / 2.0}]
    }
    foreach name {m1a m1b m1c m1d} {
        sd $name D $tD
        sd $name S $tY
    }
    sd m2 D $tG
    sd mnx D $tpcx
    foreach name {m2 mnx} { sd $name S $tAVSS }

    # Two gate tracks above these are left to a Z buffer.
    set gG  [expr {$yo + 10.9}]
    set gY  [expr {$gG + 0.9}]
    set gNB [expr {$gG + 1.8}]
    foreach name {m1a m1b m1c m1d} { gate $name $gG; stack [u $name x] $gG 2 3 }
    foreach {name y} [list m2 $gY mnx $gNB] { gate $name $y; stack [u $name x] $y 2 3 }

    # loop compensation, the capacitor beside the NMOS rows
    lassign [strips rhigh 1 40 2 24.0 1.66] xs padlo ring
    lassign $xs xG xgz
    # gz shares the height of the Y track, to its right
    set ygz $tY
    foreach x $xs y [list $tG $ygz] {
        rect m2 [expr {$x - 0.1}] $padlo [expr {$x + 0.1}] $y
        stack $x $y 2 3
    }
    stack $ring $tAVSS 1 3

    # The capacitor clears the NMOS rows' last dummy by 5.3 um, room for the
    # top plate's tab.
    set xcap [expr {2.0 + 4.0 * ($last + 1) + 6.64}]
    lassign [lindex [mim 24 1 $xcap 24.2] 0 0] xc yc
    set xtab [expr {$xc - 15.2}]
    rect m6 [expr {$xc - 16.1}] [expr {$yc - 1.0}] [expr {$xc - 10.7}] [expr {$yc + 1.0}]
    stack $xtab $yc 4 6
    riser $xtab $ygz $yc

    # bottom plate to AVSS
    set xss [expr {$xc + 9.8}]
    rect m5 [expr {$xss - 0.7}] $tAVSS [expr {$xss + 0.7}] [expr {$yc - 12.0}]
    stack $xss $tAVSS 3 5

    # channel tracks
    hwire m3 $tD    1.0 11.0
    hwire m3 $tY    1.0 11.0
    hwire m3 $ygz   $xgz $xtab
    hwire m3 $tG    1.0 40.0
    hwire m3 $tAVSS 1.0 $xss
    hwire m3 $tpcx  1.0 18.0
    hwire m3 $gG    1.0 11.0
    hwire m3 $gY    1.0 15.0
    hwire m3 $gNB   1.0 19.0

    # substrate ties
    set ybase 0.6
    set yt2 [expr {$gG + 5.5}]
    # This tie stops short of the resistor's guard ring, whose Activ lies
    # outside the thick oxide that the tie carries (TGO.b).
    tie p 0.0 $yt2 20.5 [expr {$yt2 + 0.3}]
    foreach x {3.6 21.3} {
        stack $x [expr {$ybase + 0.15}] 1 2
        rect m2 [expr {$x - 0.15}] [expr {$ybase + 0.15}] [expr {$x + 0.15}] $tAVSS
        stack $x $tAVSS 2 3
    }

    # --- NMOS mirror rows -----------------------------------------------------

    set yns [expr {$yt2 + 0.3 + 1.0 + 4.0}]
    set ns [row ns n 8 2 2.0 4.0 $yns $order]
    set heights [tracks $yns [expr {2 + $count}]]
    lassign $heights sAVSS sys
    set san [per_output $outputs $heights 2]
    foreach {name role} $ns {
        sd $name S $sAVSS
        switch $role {
            dummy { sd $name D $sAVSS; gatetie $name S }
            Y { sd $name D $sys }
            default { sd $name D [dict get $san $role] }
        }
    }
    set busNB [gatebus [list ns1 ns$last]]
    set xend [expr {[u ns$last x] + 1.5}]
    set xdummy [expr {[u ns[expr {$last + 1}] S] + 0.3}]
    hwire m3 $sAVSS 0.5 $xdummy
    foreach y [lrange $heights 1 end] { hwire m3 $y 4.5 $xend }

    set ync [expr {$yns + 4.0 + 0.6 + 1.6 + 4.0}]
    set nc [row nc n 8 1 2.0 4.0 $ync $order]
    set heights [tracks $ync [expr {3 + 2 * $count}]]
    lassign $heights cAVSS cys
    set can [per_output $outputs $heights 2]
    set cY [lindex $heights [expr {2 + $count}]]
    set cX [per_output $outputs $heights [expr {3 + $count}]]
    foreach {name role} $nc {
        switch $role {
            dummy { sd $name S $cAVSS; sd $name D $cAVSS; gatetie $name S }
            Y { sd $name S $cys; sd $name D $cY }
            default { sd $name S [dict get $can $role]; sd $name D [dict get $cX $role] }
        }
    }
    set busNC [gatebus [list nc1 nc$last]]
    hwire m3 $cAVSS 0.5 $xdummy
    foreach y [lrange $heights 1 end] { hwire m3 $y 4.5 $xend }

    set yt3 [expr {$busNC + 1.2}]
    tie p 0.0 $yt3 [expr {$xdummy + 0.6}] [expr {$yt3 + 0.3}]

    # --- PMOS, one well on AVDD ------------------------------------------------

    set nwb [expr {$yt3 + 0.3 + 2.5}]

    # cascodes of the Y-to-X mirror
    set ypc [expr {$nwb + 1.6 + 4.0}]
    set pc [row pc p 8 1 2.0 4.0 $ypc $order]
    set heights [tracks $ypc [expr {3 + 2 * $count}]]
    lassign $heights qAVDD qdp
    set qap [per_output $outputs $heights 2]
    set qD [lindex $heights [expr {2 + $count}]]
    set qX [per_output $outputs $heights [expr {3 + $count}]]
    foreach {name role} $pc {
        switch $role {
            dummy { sd $name S $qAVDD; sd $name D $qAVDD; gatetie $name S }
            Y { sd $name S $qdp; sd $name D $qD }
            default { sd $name S [dict get $qap $role]; sd $name D [dict get $qX $role] }
        }
    }
    foreach y [lrange $heights 1 end] { hwire m3 $y 4.5 $xend }

    # bias devices beside the cascodes
    mos mpx p 1 5 37.0 $ypc
    mos m2l p 4 2 41.5 $ypc
    gatetie mpx D
    foreach name {mpx m2l} { sd $name S $qAVDD }
    hwire m3 $qAVDD 0.5 [expr {$portx(AVDD) + 0.5}]
    set qG [expr {$ypc - 0.9}]
    sd m2l D $qG
    hwire m3 $qG 39.0 40.5
    set buspcx [gatebus [list pc1 pc$last]]
    # The pcx bus would cross the dummy's gate pad, so it jogs one level up.
    set jog [expr {$buspcx + 0.7}]
    set xjog [expr {[u pc$last x] + 1.4}]
    gate mpx $jog
    rect m2 $xjog [expr {$buspcx - 0.195}] [expr {$xjog + 0.4}] [expr {$jog + 0.195}]
    rect m2 $xjog [expr {$jog - 0.195}] [expr {[u mpx x] + 0.15}] [expr {$jog + 0.195}]
    rect m2 [expr {[u pc$last x] + 0.3}] [expr {$buspcx - 0.195}] [expr {$xjog + 0.4}] [expr {$buspcx + 0.195}]
    gate m2l $buspcx
    rect m2 [u m2l x] [expr {$buspcx - 0.195}] [expr {$portx(PB) + 0.2}] [expr {$buspcx + 0.195}]

    # Y-to-X mirror, 18 um units
    set ypm [expr {$buspcx + 1.2 + 9.0}]
    set pm [row pm p 18 6 4.0 8.0 $ypm $order]
    set heights [tracks $ypm [expr {2 + $count}]]
    lassign $heights mAVDD mdp
    set map [per_output $outputs $heights 2]
    foreach {name role} $pm {
        sd $name S $mAVDD
        switch $role {
            dummy { sd $name D $mAVDD; gatetie $name S }
            Y { sd $name D $mdp }
            default { sd $name D [dict get $map $role] }
        }
    }
    set busD [gatebus [list pm1 pm$last]]
    set xwell [expr {[u pm[expr {$last + 1}] x] + 4.0}]
    hwire m3 $mAVDD 0.5 [expr {$xwell - 0.5}]
    foreach y [lrange $heights 1 end] { hwire m3 $y [expr {[u pm1 x] - 3.5}] [expr {[u pm$last x] + 3.5}] }

    set nwt [expr {$busD + 1.6}]
    rect nwell -0.8 $nwb [expr {$xwell + 0.8}] $nwt
    tie n 0.0 [expr {$nwb + 0.7}] $xwell [expr {$nwb + 1.0}]
    tie n 0.0 [expr {$nwt - 1.0}] $xwell [expr {$nwt - 0.7}]

    set width [expr {max($xc + 13.1, $xwell + 0.8)}]
    tie p 0.0 $ybase $width [expr {$ybase + 0.3}]

    # --- risers ----------------------------------------------------------------

    riser 5.0  $sys $cys
    riser 14.6 $qdp $mdp
    foreach output $outputs {
        set k [lsearch -exact $outputs $output]
        riser [expr {5.8 + 0.8 * $k}]  [dict get $san $output] [dict get $can $output]
        riser [expr {15.4 + 0.8 * $k}] [dict get $qap $output] [dict get $map $output]
    }
    riser 3.0  $tG $gG
    riser 40.0 $tG $qG
    stack 9.8 $busD 2 3
    riser 9.8  $tD $qD $busD
    stack 10.6 $buspcx 2 3
    riser 10.6 $tpcx $buspcx

    # ports
    foreach y [list $yt2 $yt3] { stack $portx(AVSS) [expr {$y + 0.15}] 1 3 }
    riser $portx(AVSS) 0 $tAVSS $sAVSS $cAVSS [expr {$yt2 + 0.15}] [expr {$yt3 + 0.15}]
    riser $portx(Y)  0 $tY $gY $cY
    foreach output $outputs {
        riser $portx($output) 0 [dict get $cX $output] [dict get $qX $output]
    }
    stack $portx(NB) $busNB 2 3
    riser $portx(NB) 0 $gNB $busNB
    stack $portx(NC) $busNC 2 3
    riser $portx(NC) 0 $busNC
    stack $portx(PB) $buspcx 2 3
    riser $portx(PB) 0 $buspcx

    # PC is a port of the conveyor but no device in it takes that gate.
    vwire m4 $portx(PC) 0 1.0
    foreach y [list [expr {$nwb + 0.85}] [expr {$nwt - 0.85}]] { stack $portx(AVDD) $y 1 3 }
    riser $portx(AVDD) 0 $qAVDD $mAVDD [expr {$nwb + 0.85}] [expr {$nwt - 0.85}]

    return [dict create width $width yo $yo tAVSS $tAVSS gNB $gNB ybase $ybase \
        gspare [list [expr {$gG + 2.7}] [expr {$gG + 3.6}]]]
}

# port labels on the cell's lower edge
proc cell_ports {names} {
    global portx
    foreach name $names {
        box values [expr {$portx($name) - 0.18}] 0 [expr {$portx($name) + 0.18}] 0.36
        label $name FreeSans 0.3 0 0 0 c metal4
        port make
    }
}

proc coreconveyor_cell {} {
    load coreconveyor
    box values 0 0 0 0
    conveyor_rows X
    cell_ports {AVSS Y X NB NC PC PB AVDD}
}

# ------------------------------------------------------------------------------
# Conveyor with Z buffer
# ------------------------------------------------------------------------------

# FVF compensation of the Z buffer from fvfcomp: the resistor right of x with
# its ring from y0 up, fn on its first strip, and the MIM units above the
# buffer from (xc, yc). The resistor is split into an even number of strips
# of at most 20 um, which fit under the gate tracks. Returns the right edge
# of the resistor and the x of the plate's AVSS strap.
proc fvf_compensation {x y0 xc yc tfn tAVSS} {
    global fvfcomp
    set count [expr {2 * int(ceil($fvfcomp(l) / 40.0))}]
    set span [expr {$count * ($fvfcomp(w) + 0.48) - 0.48}]
    set xr [expr {$x + $span / 2.0 + 0.71}]
    lassign [strips $fvfcomp(kind) $fvfcomp(w) $fvfcomp(l) $count $xr $y0] xs padlo ring
    set yfz 6.3
    foreach xstrip [list [lindex $xs 0] [lindex $xs end]] y [list $tfn $yfz] {
        rect m2 [expr {$xstrip - 0.1}] $padlo [expr {$xstrip + 0.1}] $y
        stack $xstrip $y 2 3
    }
    hwire m3 $tfn $x [lindex $xs 0]
    stack $ring $tAVSS 1 3

    # top plates out on a TopMetal1 tab below the lower right unit
    lassign [mim $fvfcomp(side) $fvfcomp(units) $xc $yc] centres x1 y1
    set columns [expr {int(ceil(sqrt($fvfcomp(units))))}]
    set xtab [lindex $centres [expr {min($columns, $fvfcomp(units)) - 1}] 0]
    rect m6 [expr {$xtab - 1.0}] [expr {$yc - 3.5}] [expr {$xtab + 1.0}] [expr {$yc + 1.9}]
    set ytab [expr {$yc - 2.6}]
    stack $xtab $ytab 4 6
    riser $xtab $yfz $ytab
    hwire m3 $yfz [expr {min($xtab, [lindex $xs end])}] [expr {max($xtab, [lindex $xs end])}]

    # bottom plates to AVSS
    set xss [expr {$x1 - 0.7}]
    rect m5 [expr {$xss - 0.7}] $tAVSS [expr {$xss + 0.7}] [expr {$yc + 0.6}]
    stack $xss $tAVSS 3 5
    return [list [expr {$xr + $span / 2.0 + 0.71}] $xss]
}

proc vcii_cell {} {
    global portx
    load vcii
    box values 0 0 0 0
    set rows [conveyor_rows X]
    dict with rows {}
    lassign {2.7 1.8 7.2} tfn tZ tAVDD
    lassign $gspare gPB gX
    # fn and PB share a gate track, apart in x
    set gfn $gPB

    # --- Z buffer source, well on AVDD ----------------------------------------

    foreach {name x} {mfpa 57.5 mfpb 61.5 mfpc 65.5 mfpd 69.5 mfpe 73.5 mfpf 77.5} {
        mos $name p 8 2 $x [expr {$yo + 4.0}]
        sd $name D $tZ
        sd $name S $tAVDD
        gate $name $gPB
        stack $x $gPB 2 3
    }
    # A tie at each end keeps every unit within LU.a's 20 um of one.
    rect nwell 53.8 [expr {$yo - 0.9}] 81.2 [expr {$yo + 8.9}]
    foreach x {55.0 80.0} {
        tie n [expr {$x - 0.2}] [expr {$yo - 0.2}] [expr {$x + 0.2}] [expr {$yo + 8.2}]
        rect m1 [expr {$x - 0.2}] [expr {$tAVDD - 0.2}] [expr {$x + 0.2}] $yo
        stack $x $tAVDD 1 3
    }

    # --- NMOS, follower sink and shunt device ---------------------------------

    foreach {name l x} {mfs 2 84.5  mf2a 1 88.0  mf2b 1 91.0} {
        mos $name n 8 $l $x [expr {$yo + 4.0}]
        sd $name S $tAVSS
    }
    sd mfs D $tfn
    gate mfs $gNB
    stack 84.5 $gNB 2 3
    foreach name {mf2a mf2b} {
        sd $name D $tZ
        gate $name $gfn
        stack [u $name x] $gfn 2 3
    }

    # --- follower with its well on Z ------------------------------------------

    foreach {name x} {mf1a 97.0 mf1b 100.0 mf1c 103.0 mf1d 106.0} {
        mos $name p 10 1 $x [expr {$yo + 5.0}]
        sd $name D $tfn
        sd $name S $tZ
        gate $name $gX
        stack $x $gX 2 3
    }
    rect nwell 94.6 [expr {$yo - 0.9}] 110.6 [expr {$yo + 10.9}]
    tie n 109.2 [expr {$yo - 0.2}] 109.6 [expr {$yo + 10.2}]
    rect m1 109.2 [expr {$tZ - 0.2}] 109.6 $yo
    stack 109.4 $tZ 1 3

    # --- compensation ---------------------------------------------------------

    lassign [fvf_compensation 112.0 1.66 55.4 27.0 $tfn $tAVSS] xright xss

    # --- tracks, ties and ports -----------------------------------------------

    hwire m3 $tZ    [u mfpa D] 109.4
    hwire m3 $tfn   [u mfs D] 112.0
    hwire m3 $tAVDD $portx(AVDD) 80.0
    hwire m3 $tAVSS 1.0 $xss
    hwire m3 $gNB   19.0 84.5
    hwire m3 $gPB   $portx(PB) 77.5
    hwire m3 $gfn   86.5 91.0
    hwire m3 $gX    $portx(X) 106.0
    riser 86.5 $tfn $gfn
    stack $portx(X) $gX 3 4
    stack $portx(PB) $gPB 3 4
    stack $portx(AVDD) $tAVDD 3 4
    riser $portx(Z) 0 $tZ

    tie p [expr {$width - 1.0}] $ybase [expr {max($xright, $xss + 0.7)}] [expr {$ybase + 0.3}]
    stack 93.2 [expr {$ybase + 0.15}] 1 2
    rect m2 93.05 [expr {$ybase + 0.15}] 93.35 $tAVSS
    stack 93.2 $tAVSS 2 3

    cell_ports {AVSS Y X Z NB NC PC PB AVDD}
}

# ------------------------------------------------------------------------------
# Output core
# ------------------------------------------------------------------------------

proc label_port {name x y layer} {
    box values [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# right edge of a drawn cell
proc right_edge {cell} {
    load $cell
    select top cell
    return [lindex [box values] 2]
}

proc outcore_cell {} {
    global portx

    # conveyors side by side, 1.7 um apart
    set placed {}
    set x0 0.0
    foreach {instance cell Y X Z} {XV3 coreconveyor YN y4 {}
                                   XV4 vcii         y4 B  VOUT
                                   XV5 coreconveyor YP B  {}} {
        lappend placed $cell $x0 $Y $X $Z
        set x0 [expr {$x0 + [right_edge $cell] + 1.7}]
    }

    load outcore
    box values 0 0 0 0

    # --- conveyors and their buses --------------------------------------------

    set yv 30.0
    set names {AVSS AVDD NB NC PC PB YN YP y4 B VOUT}
    set bus [dict create]
    set k 0
    foreach name $names {
        dict set bus $name [expr {$yv - 1.0 - 0.9 * $k}]
        incr k
    }
    set spans [dict create]
    foreach {cell x0 Y X Z} $placed {
        box values $x0 $yv $x0 $yv
        getcell $cell child 0 0 parent $x0 $yv
        foreach {port net} [list AVSS AVSS AVDD AVDD NB NB NC NC PC PC PB PB Y $Y X $X Z $Z] {
            if {$net eq ""} { continue }
            set x [expr {$x0 + $portx($port)}]
            riser $x [dict get $bus $net] $yv
            dict lappend spans $net $x
        }
    }

    # --- gain resistor, halves A B B A between dummies ------------------------

    set xg 12.0
    set yg 4.0
    place rppd {w 2 l 23 nx 6 bar 0 guard 1 snake 0} $xg $yg
    set top [expr {$yg + 11.78}]
    set bottom [expr {$yg - 11.78}]
    set ring [expr {12.49}]
    set strips {}
    for {set i 0} {$i < 6} {incr i} { lappend strips [expr {$xg + ($i - 2.5) * 2.48}] }
    lassign $strips d0 a1 b1 b2 a2 d5
    foreach x [list $d0 $d5] {
        rect m1 [expr {$x - 0.3}] [expr {$top - 0.1}] [expr {$x + 0.3}] [expr {$yg + $ring}]
        rect m1 [expr {$x - 0.3}] [expr {$yg - $ring}] [expr {$x + 0.3}] [expr {$bottom + 0.1}]
    }
    set yB [dict get $bus B]
    rect m2 [expr {$a1 - 0.1}] $top [expr {$a1 + 0.1}] $yB
    stack $a1 $yB 2 3
    dict lappend spans B $a1
    set yrg 17.2
    foreach x [list $b1 $a2] {
        rect m2 [expr {$x - 0.1}] $top [expr {$x + 0.1}] $yrg
        stack $x $yrg 2 3
    }
    hwire m3 $yrg $b1 $a2
    set yvrg 18.4
    rect m2 [expr {$b2 - 0.1}] $top [expr {$b2 + 0.1}] $yvrg
    stack $b2 $yvrg 2 3
    set ya -9.6
    foreach x [list $a1 $a2] { rect m2 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $bottom }
    rect m2 [expr {$a1 - 0.1}] [expr {$ya - 0.195}] [expr {$a2 + 0.1}] [expr {$ya + 0.195}]
    rect m1 $b1 [expr {$bottom - 0.145}] $b2 [expr {$bottom + 0.145}]

    # --- FVF compensation resistor --------------------------------------------

    set xrr 26.0
    set yrr 3.5
    place rppd {w 1 l 24 nx 1 bar 0 guard 1 snake 0} $xrr $yrr
    set yrn 17.2
    rect m2 [expr {$xrr - 0.1}] [expr {$yrr + 12.28}] [expr {$xrr + 0.1}] $yrn
    stack $xrr $yrn 2 3
    set yrz -36.0
    rect m2 [expr {$xrr - 0.1}] $yrz [expr {$xrr + 0.1}] [expr {$yrr - 12.28}]
    stack $xrr $yrz 2 3

    # --- AVDD/5 divider, 22 strips of 40 um in a snake ------------------------

    # XRD1 to XRD4 take strips 1 to 16 and XRD5 strips 17 to 20, with dummies
    # at both ends.

    set xd 62.0
    set yd -11.0
    place rhigh {w 1 l 40 nx 22 bar 0 guard 1 snake 0} $xd $yd
    set dtop [expr {$yd + 20.28}]
    set dbottom [expr {$yd - 20.28}]
    set dring 20.99
    proc strip {i} { upvar xd xd; return [expr {$xd + ($i - 10.5) * 1.48}] }
    for {set i 1} {$i < 20} {incr i} {
        set y [expr {$i % 2 ? $dbottom : $dtop}]
        rect m1 [strip $i] [expr {$y - 0.145}] [strip [expr {$i + 1}]] [expr {$y + 0.145}]
    }
    foreach i {0 21} {
        set x [strip $i]
        rect m1 [expr {$x - 0.3}] [expr {$dtop - 0.1}] [expr {$x + 0.3}] [expr {$yd + $dring}]
        rect m1 [expr {$x - 0.3}] [expr {$yd - $dring}] [expr {$x + 0.3}] [expr {$dbottom + 0.1}]
    }
    set x [strip 20]
    rect m1 [expr {$x - 0.3}] [expr {$dtop - 0.1}] [expr {$x + 0.3}] [expr {$yd + $dring}]
    set x [strip 1]
    set yAVDD [dict get $bus AVDD]
    rect m2 [expr {$x - 0.1}] $dtop [expr {$x + 0.1}] $yAVDD
    stack $x $yAVDD 2 3
    dict lappend spans AVDD $x
    set yvref 16.0
    set xvref [strip 16]
    rect m2 [expr {$xvref - 0.1}] $dtop [expr {$xvref + 0.1}] $yvref
    stack $xvref $yvref 2 3

    # --- folded FVF of VRG -----------------------------------------------------

    set yb 2.0
    lassign {1.1 0.2 -0.7 -1.6} trn tvrg tavss tavdd
    mos rs n 4 2 86.0 [expr {$yb + 2.0}]
    mos r2 n 4 2 90.0 [expr {$yb + 2.0}]
    mos r1a p 10 1 95.5 [expr {$yb + 5.0}]
    mos r1b p 10 1 98.5 [expr {$yb + 5.0}]
    foreach name {rp0 rp1 rp2 rp3} x {106.5 110.5 114.5 118.5} { mos $name p 8 2 $x [expr {$yb + 4.0}] }
    sd rs D $trn;  sd rs S $tavss
    sd r2 D $tvrg; sd r2 S $tavss
    foreach name {r1a r1b} { sd $name D $trn; sd $name S $tvrg }
    foreach name {rp0 rp1 rp2 rp3} { sd $name D $tvrg; sd $name S $tavdd }

    set yNB [dict get $bus NB]
    gate rs $yNB;  stack [u rs x] $yNB 2 3
    dict lappend spans NB [u rs x]
    gate r2 $yrn;  stack [u r2 x] $yrn 2 3
    foreach name {r1a r1b} { gate $name $yvref; stack [u $name x] $yvref 2 3 }
    set busPB [gatebus {rp0 rp1 rp2 rp3}]
    set yPB [dict get $bus PB]
    rect m2 [expr {[u rp1 x] + 1.8}] $busPB [expr {[u rp1 x] + 2.1}] $yPB
    stack [expr {[u rp1 x] + 1.95}] $yPB 2 3
    dict lappend spans PB [expr {[u rp1 x] + 1.95}]

    # wells: follower on VRG, source on AVDD
    rect nwell 93.8 1.2 101.2 12.8
    tie n 100.0 2.5 100.4 11.5
    rect m1 100.0 $tvrg 100.4 2.6
    stack 100.2 $tvrg 1 3
    rect nwell 104.0 1.2 121.6 10.8
    tie n 120.5 2.5 120.9 9.5
    rect m1 120.5 $tavdd 120.9 2.6
    stack 120.7 $tavdd 1 3

    hwire m3 $yvrg $b2 83.2
    hwire m3 $yrn $xrr 90.0
    hwire m3 $yvref $xvref 122.0
    hwire m3 $trn 84.0 [u r1b D]
    hwire m3 $tvrg 83.2 [u rp3 D]
    hwire m3 $tavss [u rs S] 92.0
    hwire m3 $tavdd [u rp0 S] 123.4
    riser 84.0 $trn $yrn
    riser 83.2 $tvrg $yvrg
    riser 123.4 $tavdd $yAVDD
    dict lappend spans AVDD 123.4

    # --- reference and compensation capacitors --------------------------------

    set xcd 138.0
    set xcr 165.4
    set ycap -17.0
    place cap_cmim {w 26 l 26} $xcd $ycap
    place cap_cmim {w 26 l 26} $xcr $ycap
    rect m5 [expr {$xcd - 13.6}] [expr {$ycap - 13.6}] [expr {$xcr + 13.6}] [expr {$ycap + 13.6}]
    rect m6 121.1 [expr {$ycap - 1.0}] [expr {$xcd - 12.0}] [expr {$ycap + 1.0}]
    stack 122.0 $ycap 4 6
    riser 122.0 $ycap $yvref
    rect m6 [expr {$xcr - 1.0}] -33.9 [expr {$xcr + 1.0}] [expr {$ycap - 12.0}]
    stack $xcr -33.0 4 6
    riser $xcr $yrz -33.0
    hwire m3 $yrz $xrr $xcr

    # --- AVSS along the bottom -------------------------------------------------

    set yss -34.0
    rect m5 129.5 $yss 130.9 [expr {$ycap - 13.0}]
    stack 130.2 $yss 3 5
    foreach {x y} [list 19.0 [expr {$yg - $ring}] 25.0 [expr {$yrr - 12.99}]] {
        stack $x $y 1 2
        rect m2 [expr {$x - 0.15}] $yss [expr {$x + 0.15}] $y
        stack $x $yss 2 3
    }
    stack $xd [expr {$yd - $dring}] 1 3
    rect m3 [expr {$xd - 0.195}] $yss [expr {$xd + 0.195}] [expr {$yd - $dring}]
    riser 92.0 $yss $tavss
    riser $portx(AVSS) $yss [dict get $bus AVSS]
    hwire m3 $yss $portx(AVSS) 130.2

    # --- buses and port labels -------------------------------------------------

    foreach name $names {
        set xs [dict get $spans $name]
        set y [dict get $bus $name]
        hwire m3 $y -1.0 [tcl::mathfunc::max {*}$xs]
        if {$name ni {y4 B}} { label_port $name -1.0 $y metal3 }
    }
    set xs [dict get $spans B]
    hwire m3 [dict get $bus B] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

coreconveyor_cell
vcii_cell
outcore_cell
select top cell
gds write $out
quit -noprompt
