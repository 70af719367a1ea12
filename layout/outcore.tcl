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
# Conveyor cell
# ------------------------------------------------------------------------------

# Ports leave on M4 risers at these x, down to the cell's lower edge at y = 0.
array set portx {AVSS 0.8 Y 7.4 XA 8.2 XB 9.0 NB 12.2 NC 13.0 PC 13.8 PB 44.0 Z 45.0 AVDD 46.0}

proc vcii_cell {} {
    global portx
    load vcii
    box values 0 0 0 0

    # --- other NMOS, source and drain tracks below, gate tracks above ---------

    set yo 8.0
    lassign {7.2 6.3 5.4 4.5 3.6 2.7 1.8} tD tY tG tAVSS tpcx tfn tZ
    foreach {name w l x} {m1a 10 0.5 2.0  m1b 10 0.5 4.6  m1c 10 0.5 7.2  m1d 10 0.5 9.8
                          m2 1 4 14.0  mnx 2 2 19.0  mfs 4 2 23.0  mf2 2 4 28.0} {
        mos $name n $w $l $x [expr {$yo + $w / 2.0}]
    }
    foreach name {m1a m1b m1c m1d} {
        sd $name D $tD
        sd $name S $tY
    }
    sd m2 D $tG
    sd mnx D $tpcx
    sd mfs D $tfn
    sd mf2 D $tZ
    foreach name {m2 mnx mfs mf2} { sd $name S $tAVSS }

    set gG  [expr {$yo + 10.9}]
    set gY  [expr {$gG + 0.9}]
    set gNB [expr {$gG + 1.8}]
    set gfn [expr {$gG + 2.7}]
    set gXA [expr {$gG + 3.6}]
    foreach name {m1a m1b m1c m1d} { gate $name $gG; stack [u $name x] $gG 2 3 }
    foreach {name y} [list m2 $gY mnx $gNB mfs $gNB mf2 $gfn] { gate $name $y; stack [u $name x] $y 2 3 }

    # follower with its well on Z
    foreach {name x} {mf1a 36.0 mf1b 39.0} {
        mos $name p 10 1 $x [expr {$yo + 5.0}]
        sd $name D $tfn
        sd $name S $tZ
        gate $name $gXA
        stack $x $gXA 2 3
    }
    rect nwell 33.6 [expr {$yo - 0.9}] 43.6 [expr {$yo + 10.9}]
    tie n 42.2 [expr {$yo - 0.2}] 42.6 [expr {$yo + 10.2}]
    rect m1 42.2 [expr {$tZ - 0.2}] 42.6 $yo
    stack 42.4 $tZ 1 3

    # compensation resistors, two 20 um strips each, joined on top
    set xr 50.0
    set yr 19.4
    place rhigh {w 1 l 20 nx 4 bar 0 guard 1 snake 0} $xr $yr
    set padlo [expr {$yr - 10.28}]
    set padhi [expr {$yr + 10.28}]
    foreach i {0 2} {
        set x0 [expr {$xr - 2.22 + $i * 1.48}]
        rect m1 [expr {$x0 - 0.3}] [expr {$padhi - 0.145}] [expr {$x0 + 1.78}] [expr {$padhi + 0.145}]
    }
    lassign [list $tG 6.3 $tfn 3.6] yG ygz yfn yfz
    foreach i {0 1 2 3} y [list $yG $ygz $yfn $yfz] {
        set x [expr {$xr - 2.22 + $i * 1.48}]
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $padlo
        stack $x $y 2 3
    }
    stack $xr [expr {$yr - 10.99}] 1 2
    rect m2 [expr {$xr - 0.15}] $tAVSS [expr {$xr + 0.15}] [expr {$yr - 10.99}]
    stack $xr $tAVSS 2 3

    # channel tracks
    hwire m3 $tD    1.0 11.0
    hwire m3 $tY    1.0 31.0
    hwire m3 $tG    1.0 [expr {$xr - 2.22}]
    hwire m3 $tAVSS 1.0 100.0
    hwire m3 $tpcx  1.0 21.0
    hwire m3 $tfn   1.0 [expr {$xr + 0.74}]
    hwire m3 $tZ    1.0 45.5
    hwire m3 $ygz   [expr {$xr - 0.74}] 68.7
    hwire m3 $yfz   [expr {$xr + 2.22}] 67.5
    hwire m3 $gG    1.0 11.0
    hwire m3 $gY    1.0 15.0
    hwire m3 $gNB   1.0 24.0
    hwire m3 $gfn   1.0 29.0
    hwire m3 $gXA   1.0 40.0

    # substrate ties
    set ybase 0.6
    tie p 0.0 $ybase 44.0 [expr {$ybase + 0.3}]
    set yt2 [expr {$gXA + 0.9}]
    tie p 0.0 $yt2 32.0 [expr {$yt2 + 0.3}]
    foreach x {3.6 30.0} {
        stack $x [expr {$ybase + 0.15}] 1 2
        rect m2 [expr {$x - 0.15}] [expr {$ybase + 0.15}] [expr {$x + 0.15}] $tAVSS
        stack $x $tAVSS 2 3
    }

    # --- NMOS mirror rows, centroid order A B C C B A between dummies ---------

    set yns [expr {$yt2 + 0.3 + 1.0 + 4.0}]
    set ns [row ns n 8 2 2.0 4.0 $yns {dummy MYB MAN MBN MBN MAN MYB dummy}]
    lassign [tracks $yns 4] sAVSS sys san sbn
    foreach {name role} $ns {
        sd $name S $sAVSS
        switch $role {
            dummy { sd $name D $sAVSS; gatetie $name S }
            MYB { sd $name D $sys }
            MAN { sd $name D $san }
            MBN { sd $name D $sbn }
        }
    }
    set busNB [gatebus {ns1 ns2 ns3 ns4 ns5 ns6}]
    hwire m3 $sAVSS 0.5 31.5
    foreach y [list $sys $san $sbn] { hwire m3 $y 4.5 27.5 }

    set ync [expr {$yns + 4.0 + 0.6 + 1.6 + 4.0}]
    set nc [row nc n 8 1 2.0 4.0 $ync {dummy MYC MANC MBNC MBNC MANC MYC dummy}]
    lassign [tracks $ync 7] cAVSS cys can cbn cY cXA cXB
    foreach {name role} $nc {
        switch $role {
            dummy { sd $name S $cAVSS; sd $name D $cAVSS; gatetie $name S }
            MYC  { sd $name S $cys; sd $name D $cY }
            MANC { sd $name S $can; sd $name D $cXA }
            MBNC { sd $name S $cbn; sd $name D $cXB }
        }
    }
    set busNC [gatebus {nc1 nc2 nc3 nc4 nc5 nc6}]
    hwire m3 $cAVSS 0.5 31.5
    foreach y [list $cys $can $cbn $cY $cXA $cXB] { hwire m3 $y 4.5 27.5 }

    set yt3 [expr {$busNC + 1.2}]
    tie p 0.0 $yt3 32.0 [expr {$yt3 + 0.3}]

    # --- PMOS, one well on AVDD ------------------------------------------------

    set nwb [expr {$yt3 + 0.3 + 2.5}]

    # cascodes of the Y-to-X mirror
    set ypc [expr {$nwb + 1.6 + 4.0}]
    set pc [row pc p 8 1 2.0 4.0 $ypc {dummy MDC MAPC MBPC MBPC MAPC MDC dummy}]
    lassign [tracks $ypc 7] qAVDD qdp qap qbp qD qXA qXB
    foreach {name role} $pc {
        switch $role {
            dummy { sd $name S $qAVDD; sd $name D $qAVDD; gatetie $name S }
            MDC  { sd $name S $qdp; sd $name D $qD }
            MAPC { sd $name S $qap; sd $name D $qXA }
            MBPC { sd $name S $qbp; sd $name D $qXB }
        }
    }
    hwire m3 $qAVDD 0.5 52.0
    foreach y [list $qdp $qap $qbp $qD $qXA $qXB] { hwire m3 $y 4.5 27.5 }

    # bias devices beside the cascodes
    mos mpx p 1 5 37.0 $ypc
    mos m2l p 4 2 41.5 $ypc
    mos mfpa p 8 2 46.0 $ypc
    mos mfpb p 8 2 50.0 $ypc
    gatetie mpx D
    foreach name {mpx m2l mfpa mfpb} { sd $name S $qAVDD }
    set qG [expr {$ypc - 0.9}]
    set qZ [expr {$ypc + 0.9}]
    sd m2l D $qG
    hwire m3 $qG 39.0 40.5
    sd mfpa D $qZ
    sd mfpb D $qZ
    hwire m3 $qZ 44.5 49.0
    set buspcx [gatebus {pc1 pc2 pc3 pc4 pc5 pc6}]
    # The pcx bus would cross the dummy's gate pad, so it jogs one level up.
    set jog [expr {$buspcx + 0.7}]
    gate mpx $jog
    rect m2 27.4 [expr {$buspcx - 0.195}] 27.8 [expr {$jog + 0.195}]
    rect m2 27.4 [expr {$jog - 0.195}] [expr {[u mpx x] + 0.15}] [expr {$jog + 0.195}]
    rect m2 [expr {[u pc6 x] + 0.3}] [expr {$buspcx - 0.195}] 27.8 [expr {$buspcx + 0.195}]
    foreach name {m2l mfpa mfpb} { gate $name $buspcx }
    rect m2 [u m2l x] [expr {$buspcx - 0.195}] [u mfpb x] [expr {$buspcx + 0.195}]

    # Y-to-X mirror, 18 um units
    set ypm [expr {$buspcx + 1.2 + 9.0}]
    set pm [row pm p 18 6 4.0 8.0 $ypm {dummy MD MAP MBP MBP MAP MD dummy}]
    lassign [tracks $ypm 4] mAVDD mdp map mbp
    foreach {name role} $pm {
        sd $name S $mAVDD
        switch $role {
            dummy { sd $name D $mAVDD; gatetie $name S }
            MD  { sd $name D $mdp }
            MAP { sd $name D $map }
            MBP { sd $name D $mbp }
        }
    }
    set busD [gatebus {pm1 pm2 pm3 pm4 pm5 pm6}]
    hwire m3 $mAVDD 0.5 63.5
    foreach y [list $mdp $map $mbp] { hwire m3 $y 8.5 55.5 }

    set nwt [expr {$busD + 1.6}]
    rect nwell -0.8 $nwb 64.8 $nwt
    tie n 0.0 [expr {$nwb + 0.7}] 64.0 [expr {$nwb + 1.0}]
    tie n 0.0 [expr {$nwt - 1.0}] 64.0 [expr {$nwt - 0.7}]

    # --- risers ----------------------------------------------------------------

    riser 5.0  $sys $cys
    riser 5.8  $san $can
    riser 6.6  $sbn $cbn
    riser 14.6 $qdp $mdp
    riser 15.4 $qap $map
    riser 16.2 $qbp $mbp
    riser 3.0  $tG $gG
    riser 40.0 $tG $qG
    riser 11.4 $tfn $gfn
    stack 9.8 $busD 2 3
    riser 9.8  $tD $qD $busD
    stack 10.6 $buspcx 2 3
    riser 10.6 $tpcx $buspcx

    # ports
    foreach y [list $yt2 $yt3] { stack $portx(AVSS) [expr {$y + 0.15}] 1 3 }
    riser $portx(AVSS) 0 $tAVSS $sAVSS $cAVSS [expr {$yt2 + 0.15}] [expr {$yt3 + 0.15}]
    riser $portx(Y)  0 $tY $gY $cY
    riser $portx(XA) 0 $gXA $cXA $qXA
    riser $portx(XB) 0 $cXB $qXB
    stack $portx(NB) $busNB 2 3
    riser $portx(NB) 0 $gNB $busNB
    stack $portx(NC) $busNC 2 3
    riser $portx(NC) 0 $busNC
    stack $portx(PB) $buspcx 2 3
    riser $portx(PB) 0 $buspcx
    riser $portx(Z)  0 $tZ $qZ

    # PC is a port of the conveyor but no device in it takes that gate.
    vwire m4 $portx(PC) 0 1.0
    foreach y [list [expr {$nwb + 0.85}] [expr {$nwt - 0.85}]] { stack $portx(AVDD) $y 1 3 }
    riser $portx(AVDD) 0 $qAVDD $mAVDD [expr {$nwb + 0.85}] [expr {$nwt - 0.85}]

    # --- capacitors, bottom plates joined on AVSS -----------------------------

    set xc 70.0
    set yc 8.0
    set pitch 19.4
    set x1 [expr {$xc + 9.7}]
    set x2 [expr {$x1 + $pitch}]
    set y1 [expr {$yc + 9.7}]
    set y2 [expr {$y1 + $pitch}]
    set yg [expr {$y2 + 9.6 + 0.2 + 12.6}]
    set xg [expr {$xc + 12.7}]
    foreach {w x y} [list 18 $x1 $y1 18 $x2 $y1 18 $x1 $y2 18 $x2 $y2 24 $xg $yg] {
        place cap_cmim [list w $w l $w] $x $y
    }
    rect m5 [expr {$x1 - 9.6}] [expr {$y1 - 9.6}] [expr {$x2 + 9.6}] [expr {$y2 + 9.6}]
    rect m5 [expr {$xg - 12.6}] [expr {$y2 + 9.0}] [expr {$xg + 12.6}] [expr {$yg - 12.0}]
    rect m6 [expr {$x1 + 8.0}] [expr {$y1 - 1.0}] [expr {$x2 - 8.0}] [expr {$y1 + 1.0}]
    rect m6 [expr {$x1 + 8.0}] [expr {$y2 - 1.0}] [expr {$x2 - 8.0}] [expr {$y2 + 1.0}]
    rect m6 [expr {$x1 - 1.0}] [expr {$y1 + 8.0}] [expr {$x1 + 1.0}] [expr {$y2 - 8.0}]

    # top plates out on TopMetal1 tabs
    rect m6 66.6 [expr {$y1 - 1.0}] [expr {$xc + 2.0}] [expr {$y1 + 1.0}]
    stack 67.5 $y1 4 6
    riser 67.5 $yfz $y1
    rect m6 66.6 [expr {$yg - 1.0}] [expr {$xc + 2.0}] [expr {$yg + 1.0}]
    stack 68.7 $yg 4 6
    riser 68.7 $ygz $yg

    # bottom plates to AVSS
    rect m5 99.0 $tAVSS 100.4 [expr {$yc + 1.0}]
    stack 99.7 $tAVSS 3 5

    # port labels of the conveyor
    foreach name {AVSS Y XA XB NB NC PC PB Z AVDD} {
        box values [expr {$portx($name) - 0.18}] 0 [expr {$portx($name) + 0.18}] 0.36
        label $name FreeSans 0.3 0 0 0 c metal4
        port make
    }
}

# ------------------------------------------------------------------------------
# Output core
# ------------------------------------------------------------------------------

proc label_port {name x y layer} {
    box values [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

proc outcore_cell {} {
    global portx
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
    foreach {instance x0 Y XA Z} {XV3 0.0 YN y4 {} XV4 112.0 y4 B VOUT XV5 224.0 YP B {}} {
        box values $x0 $yv $x0 $yv
        getcell vcii child 0 0 parent $x0 $yv
        foreach {port net} [list AVSS AVSS AVDD AVDD XB AVDD NB NB NC NC PC PC PB PB Y $Y XA $XA Z $Z] {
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

vcii_cell
outcore_cell
select top cell
gds write $out
quit -noprompt
