source [file join [file dirname [info script]] kairn_draw.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]

begin kairn_cdac

# strip geometry from the layout script
set strips {}
set tabs {}
set bands {}
set fh [open $root/build/kairn_strips.txt]
foreach line [split [read $fh] "\n"] {
    switch -- [lindex $line 0] {
        rect { lappend strips [lrange $line 1 end] }
        tab { lappend tabs [lrange $line 1 end] }
        band { dict set bands [lindex $line 1] [lrange $line 2 end] }
        column { set column [lrange $line 1 end] }
    }
}
close $fh

foreach item $strips {
    lassign $item layer net x0 y0 x1 y1
    rect [expr {$layer eq "met4" ? "m4" : "m1"}] $x0 $y0 $x1 $y1
}

# stub-end vias, the pad grown towards the empty top-plate track
set pads {}
foreach item $tabs {
    lassign $item side net x y0 y1 grow
    if {$grow < 0} { set p0 [expr {$y1 - 0.33}]; set p1 $y1 } else { set p0 $y0; set p1 [expr {$y0 + 0.33}] }
    if {$side eq "p"} { set x0 [expr {$x - 0.33}]; set x1 $x } else { set x0 $x; set x1 [expr {$x + 0.33}] }
    via via3 [expr {($x0 + $x1) / 2}] [expr {($p0 + $p1) / 2}] m4 0.33 0.33 m3 0.33 0.39
    dict lappend pads $side,$net [list $x0 $x1 [expr {$p0 - 0.03}] [expr {$p1 + 0.03}]]
}

# own rows of a weight joined on met3 at the stub ends
dict for {key list} $pads {
    if {[llength $list] < 2} continue
    set xa [lindex $list 0 0]; set xb [lindex $list 0 1]
    set ya 1e9; set yb -1e9
    foreach pad $list {
        set ya [expr {min($ya, [lindex $pad 2])}]
        set yb [expr {max($yb, [lindex $pad 3])}]
    }
    rect m3 $xa $ya $xb $yb
    dict set buses $key [list $xa $xb $ya $yb]
}

# lines across the driver column on met4, each continuing an own row's stub: d from the p array to
# the n array's c' tab, db from the n array to the p array's c' tab
set lines {}
foreach bit {0 1 2 3 4 5 6 7 8 9} {
    set own [lsort -real -index 3 [lmap item $tabs {expr {[lindex $item 1] eq "d$bit" && [lindex $item 0] eq "p" ? $item : [continue]}}]]
    # second and third own rows, clear of the neighbouring bands
    lassign [lindex $own 1] side net px yd0 yd1 dgrow
    lassign [lindex $own 2] side net px ydb0 ydb1 dbgrow
    lassign [dict get $buses p,d$bit] pxa pxb pya pyb
    lassign [dict get $buses n,db$bit] nxa nxb nya nyb
    lassign [lindex [dict get $pads p,db$bit] 0] oxa oxb oya oyb
    lassign [lindex [dict get $pads n,d$bit] 0] qxa qxb qya qyb
    rect m4 $pxb $yd0 $qxb $yd1
    set v0 [expr {$dgrow < 0 ? $yd1 - 0.33 : $yd0}]
    via via3 [expr {($qxa + $qxb) / 2}] [expr {$v0 + 0.165}] m4 0.33 0.33 m3 0.33 0.39
    rect m3 $qxa $v0 $qxb $qyb
    rect m4 $oxa $ydb0 $nxa $ydb1
    set v0 [expr {$dbgrow < 0 ? $ydb1 - 0.33 : $ydb0}]
    via via3 [expr {($oxa + $oxb) / 2}] [expr {$v0 + 0.165}] m4 0.33 0.33 m3 0.33 0.39
    rect m3 $oxa $v0 $oxb $oyb
    dict set lines $bit [list $yd0 $yd1 $dgrow $ydb0 $ydb1 $dbgrow]
    pin d$bit m3 $pxa $pya $pxb [expr {$pya + 0.3}]
    pin db$bit m3 $nxa $nya $nxb [expr {$nya + 0.3}]
}

# shields and top plates
set xmin 1e9; set xmax -1e9
foreach item $strips {
    lassign $item layer net x0 y0 x1 y1
    set xmin [expr {min($xmin, $x0)}]; set xmax [expr {max($xmax, $x1)}]
}
set shields [lmap item $strips {expr {[lindex $item 0] eq "met1" ? [lrange $item 2 end] : [continue]}}]
lassign [lindex $shields 0] ax0 ay0 ax1 ay1
lassign [lindex $shields 1] bx0 by0 bx1 by1
pin vss m1 $ax0 $ay0 [expr {$ax0 + 0.4}] [expr {$ay0 + 0.4}]
# the shields join the ground rail under slab 0
rect m1 [expr {$ax1 - 0.2}] -0.24 [expr {$bx0 + 0.2}] 0.24
foreach item $strips {
    lassign $item layer net x0 y0 x1 y1
    if {$net eq "topp" && $y0 < -1} { set topp_route $item }
    if {$net eq "topn" && $y0 < -1} { set topn_route $item }
}
lassign $topp_route layer net x0 y0 x1 y1
pin topp m4 [expr {$x1 - 0.3}] $y0 $x1 $y1
lassign $topn_route layer net x0 y0 x1 y1
pin topn m4 $x0 $y0 [expr {$x0 + 0.3}] $y1

# driver column
# ten driver slabs stacked over the column, every other one mirrored so that neighbours share a
# rail; the slab below slab 0 holds the switch gate driver and the enable delay
set slab 6.1
set colx [lindex $column 0]

proc frame {index} {
    global frame slab colx
    set frame [list $colx [expr {$index * $slab}] [expr {$index % 2 != 0}]]
}

proc fy {y} {
    global frame slab
    lassign $frame x0 base flip
    expr {$flip ? $base + $slab - $y : $base + $y}
}

proc fx {x} {
    global frame
    expr {[lindex $frame 0] + $x}
}

proc lrect {layer x0 y0 x1 y1} {
    set ya [fy $y0]
    set yb [fy $y1]
    rect $layer [fx $x0] [expr {min($ya, $yb)}] [fx $x1] [expr {max($ya, $yb)}]
}

proc m1v {x y0 y1} { lrect m1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}] }
proc m2h {y x0 x1} { lrect m2 [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.16}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.16}] }
proc m2v {x y0 y1} { lrect m2 [expr {$x - 0.16}] [expr {min($y0, $y1)}] [expr {$x + 0.16}] [expr {max($y0, $y1)}] }
proc m3v {x y0 y1} { lrect m3 [expr {$x - 0.17}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.17}] [expr {max($y0, $y1) + 0.2}] }

proc v1 {x y} {
    via via1 [fx $x] [fy $y] m1 0.26 0.32 m2 0.32 0.32
}

proc v2 {x y} {
    via via2 [fx $x] [fy $y] m2 0.37 0.32 m3 0.34 0.4
}

proc v12 {x y} {
    v1 $x $y
    v2 $x $y
}

# a device with its diffusion centred on x and its lower edge at y, gate contacts on the given side,
# all in the frame's own coordinates
proc fet {name type w l x y side {nf 1}} {
    global frame
    set flip [lindex $frame 2]
    set up [expr {($side eq "up") != $flip}]
    set layers [expr {[string match *pfet* $type] ? "pdiff" : "ndiff"}]
    set bottom [expr {$flip ? [fy [expr {$y + $w}]] : [fy $y]}]
    device $name $type $w $l [expr {$up ? "up" : "down"}] $layers [fx $x] $bottom low nf $nf
}

# strip and gate positions of a device drawn by fet
proc strips {x l nf} {
    set width [expr {$nf * $l + ($nf + 1) * 0.29}]
    set list {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend list [expr {$x - $width / 2 + 0.145 + $i * ($l + 0.29)}]
    }
    return $list
}

proc gates {x l nf} {
    lmap s [lrange [strips $x $l $nf] 0 end-1] {expr {$s + 0.145 + $l / 2}}
}

# gate pad of a device, in frame coordinates: the edge towards the diffusion, the far edge
proc pad {y w l side} {
    set near [expr {$l > 0.2 ? 0.205 : 0.16}]
    set far [expr {$l > 0.2 ? 0.435 : 0.39}]
    if {$side eq "up"} {
        return [list [expr {$y + $w + $near}] [expr {$y + $w + $far}]]
    }
    return [list [expr {$y - $far}] [expr {$y - $near}]]
}

# tracks and rails of a slab
set yA 0.81
set yB 2.0
set yC 2.46
set yX 2.92
set yD 3.55
set yG 4.85
set yn 0.6
set yp 3.3

proc rails {} {
    global slab
    foreach {y kind} [list 0 p $slab n] {
        rail $kind [fx 0.5] [fx 19.3] [fy $y] 0.4
        lrect m1 0.5 [expr {$y - 0.24}] 19.3 [expr {$y + 0.24}]
    }
    lrect nwell 0.25 2.7 19.55 [expr {$slab + 0.45}]
}

# global nets run the column's height on met3
set xen 7.62
set xenb 8.78
set xvref 10.2
set xvdd 11.7
set xvss 13.1

set risers {}

proc riser {net x y} {
    global risers
    if {$net in {vdd vss}} { v12 $x $y } else { v2 $x $y }
    dict lappend risers $net [list $x [fy $y]]
}

proc globals {} {
    global slab xvdd xvss
    riser vdd $xvdd $slab
    riser vss $xvss 0
}

# one driver pair: pull-ups at the two ends, the select logic between them
proc driver {bit nf wf wdown} {
    global lines yA yB yC yX yD yG yn yp slab xen xenb xvref
    frame $bit
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set width [expr {$nf * 0.35 + ($nf + 1) * 0.29}]
    # the four-finger pull-ups of the small weights sit further into the column, away from the top
    # plates' row ends
    set inset [expr {$nf == 4 ? 2.4 : 0.0}]
    set xupd [expr {0.5 + $inset + $width / 2}]
    set xupdb [expr {19.3 - $inset - $width / 2}]

    fet xupd$bit $plvt $wf 0.35 $xupd $yp down $nf
    fet xupdb$bit $plvt $wf 0.35 $xupdb $yp down $nf
    fet xdownd$bit $nfet $wdown 0.15 5.0 $yn up
    fet xdowndb$bit $nfet $wdown 0.15 13.5 $yn up
    foreach {name x wn wp} {nand1 7.2 0.42 0.42  nand2 8.2 0.42 0.42  nor2 9.2 0.42 0.84  nor1 10.2 0.42 0.84
                            inv1 11.2 0.42 0.84  inv2 12.2 0.42 0.84} {
        fet x${name}n$bit $nfet $wn 0.15 $x $yn up
        fet x${name}p$bit $pfet $wp 0.15 $x $yp down
        # gate column
        m1v $x [lindex [pad $yn $wn 0.15 up] 0] [lindex [pad $yp $wp 0.15 down] 1]
    }
    rails
    globals

    # nmos strips: sources to the rail, drains onto the tracks
    foreach x {4.78 8.42 8.98 10.42 11.42 11.98 13.28} {
        m1v $x 0 [expr {$yn + 0.1}]
    }
    foreach {x0 x1} {7.42 7.98  9.42 9.98} {
        lrect m1 [expr {$x0 - 0.115}] 0.38 [expr {$x1 + 0.115}] 0.7
    }
    # pmos sources to the rail
    foreach {x width} {6.98 0.42  8.42 0.42  10.42 0.84  11.42 0.84  11.98 0.84} {
        m1v $x [expr {$yp + $width - 0.1}] $slab
    }
    # nor series node
    m1v 9.42 [expr {$yp + 0.74}] 4.52
    m1v 9.98 [expr {$yp + 0.74}] 4.52
    lrect m1 9.305 4.3 10.095 4.52

    # upd: nand outputs, inverter and pull-up gates
    v12 6.98 $yA
    v2 6.98 $yD
    v1 7.42 $yD
    v1 7.98 $yD
    m2h $yD 6.98 7.98
    m3v 6.98 $yA $yD
    v2 6.98 $yC
    set lastgate [lindex [gates $xupd 0.35 $nf] end]
    v1 $lastgate 2.98
    m2v $lastgate $yC 2.98
    v1 11.2 $yC
    m2h $yC $lastgate 11.2

    # downd: nor outputs, inverter and pull-down gates
    v12 9.42 $yA
    v1 8.98 $yD
    v2 9.42 $yD
    m2h $yD 8.98 9.42
    m3v 9.42 $yA $yD
    v2 9.42 $yB
    lrect m1 4.855 [lindex [pad $yn $wdown 0.15 up] 0] 5.145 [expr {$yB + 0.16}]
    v1 5.0 $yB
    v1 12.2 $yB
    m2h $yB 5.0 12.2

    # downdb and updb
    v12 10.98 $yA
    v12 10.98 $yD
    m3v 10.98 $yA $yD
    v2 10.98 $yX
    lrect m1 13.355 [lindex [pad $yn $wdown 0.15 up] 0] 13.645 [expr {$yX + 0.16}]
    v1 13.5 $yX
    m2h $yX 10.98 13.5
    v12 12.42 $yA
    v12 12.42 $yD
    m3v 12.42 $yA $yD
    v2 12.42 $yC
    set firstgate [lindex [gates $xupdb 0.35 $nf] 0]
    v1 $firstgate 2.98
    m2v $firstgate $yC 2.98
    m2h $yC 12.42 $firstgate

    # pull-up gate bars
    foreach x [list $xupd $xupdb] {
        set list [gates $x 0.35 $nf]
        lassign [pad $yp $wf 0.35 down] p0 p1
        lrect m1 [expr {[lindex $list 0] - 0.155}] $p0 [expr {[lindex $list end] + 0.155}] $p1
    }

    # enables and control
    v1 7.2 $yX
    riser en $xen $yX
    m2h $yX 7.2 $xen
    v1 10.2 $yX
    riser enb $xenb $yX
    m2h $yX $xenb 10.2
    lrect m1 8.2 2.35 9.2 2.57
    if {$bit == 9} {
        # the termination unit's control is tied low at the nand's source
        lrect m1 8.25 [expr {$yn + 0.3}] 8.535 [lindex [pad $yn 0.42 0.15 up] 1]
    } else {
        set y0 [fy 2.35]
        set y1 [fy 2.57]
        pin ctl$bit m1 [fx 8.3] [expr {min($y0, $y1)}] [fx 9.1] [expr {max($y0, $y1)}]
    }

    # outputs: vref and d or db strips of the pull-ups, pull-down drains, risers to the lines
    lassign [dict get $lines $bit] yd0 yd1 dgrow ydb0 ydb1 dbgrow
    # risers of the largest weights nearest the arrays
    set order [lsearch {6 7 8 5 4 3 2 1 9 0} $bit]
    set xd [expr {0.5 + 0.64 * $order}]
    set xdb [expr {19.5 - 0.64 * $order}]
    foreach {x riser pull line0 line1 grow} [list $xupd $xd 5.22 $yd0 $yd1 $dgrow $xupdb $xdb 13.72 $ydb0 $ydb1 $dbgrow] {
        set list [strips $x 0.35 $nf]
        if {$x > 10} { set list [lreverse $list] }
        set outs {}
        foreach {source drain} $list {
            v1 $source $yG
            if {$drain ne ""} {
                v1 $drain $yD
                lappend outs $drain
            }
        }
        m2h $yD [tcl::mathfunc::min $riser {*}$outs] [tcl::mathfunc::max $riser {*}$outs]
        v2 $riser $yD
        v1 $pull $yA
        v2 $riser $yA
        m2h $yA $pull $riser
        set v0 [expr {$grow < 0 ? $line1 - 0.33 : $line0}]
        via via3 [fx $riser] [expr {$v0 + 0.165}] m4 0.33 0.33 m3 0.33 0.39
        set ys [list [fy $yA] [fy $yD] $v0 [expr {$v0 + 0.33}]]
        rect m3 [fx [expr {$riser - 0.17}]] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [fx [expr {$riser + 0.17}]] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    m2h $yG [lindex [strips $xupd 0.35 $nf] 0] [lindex [strips $xupdb 0.35 $nf] end]
    riser vref $xvref $yG
}

# pull-up fingers, finger width and pull-down width for each weight, as in the schematic; the
# pull-ups of weights 32 and 64 are six narrower fingers, sized on the extracted core for the
# comparator's kick (see kairn_cdac.spice)
foreach {bit nf wf wdown} {
    0 4 2.1 0.42  1 4 2.1 0.42  2 4 2.1 0.42  3 4 2.1 0.42  4 5 2.24 0.57  5 6 1.87 0.84
    6 6 2.05 0.9  7 6 2.05 0.9  8 6 2.05 0.9  9 4 2.1 0.42
} {
    driver $bit $nf $wf $wdown
}

foreach {net layer x y} [list vdd m1 1.5 $slab vref m2 $xvref $yG] {
    set y0 [fy [expr {$y - 0.14}]]
    set y1 [fy [expr {$y + 0.14}]]
    pin $net $layer [fx [expr {$x - 0.5}]] [expr {min($y0, $y1)}] [fx [expr {$x + 0.5}]] [expr {max($y0, $y1)}]
}

# switch gate driver and enable delay, in the mirrored slab below slab 0
frame -1
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
foreach {name x wn wp lp} {dl 1.0 0.42 0.84 0.15  tg1 2.0 0.42 0.84 0.15  tg2 3.2 0.84 0.42 0.5
                           enb1 4.4 1.26 1.26 0.15  enb2 5.4 1.26 1.26 0.15  en 6.4 1.26 1.26 0.15} {
    fet x${name}n $nfet $wn 0.15 $x $yn up
    fet x${name}p $pfet $wp $lp $x $yp down
    lrect m1 [expr {$x - 0.145}] [lindex [pad $yn $wn 0.15 up] 0] [expr {$x + 0.145}] [lindex [pad $yp $wp $lp down] 1]
}
# the long switch-gate pull-up's drain joins the topgate riser
lrect m1 3.29 [expr {$yD - 0.16}] 3.71 [expr {$yD + 0.16}]
# the schematic's 2.52 um pull-up of en as two devices, to keep the slab's height
fet xenp2 $pfet 1.26 0.15 7.6 $yp down
m1v 7.6 2.45 [lindex [pad $yp 1.26 0.15 down] 1]
# gate oxide of the delay
fet xdlc $pfet 1.5 1.6 10.0 $yp down
m1v 10.0 [expr {$yX - 0.16}] [lindex [pad $yp 1.5 1.6 down] 1]
rails
globals

# sources to the rails
foreach x {1.22 1.78 2.98 5.62 6.18} {
    m1v $x 0 [expr {$yn + 0.1}]
}
foreach {x width} {1.22 0.84  1.78 0.84  2.805 0.42  4.62 1.26  5.18 1.26  6.18 1.26  7.82 1.26  9.055 1.5  10.945 1.5} {
    m1v $x [expr {$yp + $width - 0.1}] $slab
}
lrect m1 4.505 0.38 5.295 0.7

# inverter outputs on risers: dlyin, trackb, topgate, enb, en
foreach x {0.78 2.22 3.42 4.18 6.62} {
    v12 $x $yA
    v12 $x $yD
    m3v $x $yA $yD
}
v1 5.62 $yD
m2h $yD 4.18 5.62
v1 7.38 $yD
m2h $yD 6.62 $xen
riser en $xen $yD

# gates: track, trackb, enb, dlyrc
lrect m1 1.0 2.45 2.0 2.67
pin track m1 [fx 1.1] [fy 2.67] [fx 1.9] [fy 2.45]
v2 2.22 $yC
v1 3.2 $yC
m2h $yC 2.22 3.2
lrect m1 3.2 2.45 4.4 2.67
v2 4.18 $yC
v1 6.4 $yC
m2h $yC 4.18 $xenb
riser enb $xenb $yC
lrect m1 6.4 2.45 7.6 2.67
v1 5.4 $yX
v1 10.0 $yX

# delay resistor under the p array's shield, its heads just below the shield
# the snake's bend shortens its extracted length, so l is set for the schematic's 28.5 um
place xdlr sky130_fd_pr__res_high_po_0p35 11.8 -2.4 centre low l 16.27 nx 2 snake 1 guard 0
foreach {x y} {-3.415 1.45  -2.585 2.0} {
    lrect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    v1 $x $y
}
v2 0.78 1.45
m2h 1.45 -3.415 0.78
m2v -2.585 2.0 $yX
m2h $yX -2.585 10.0

# top-plate switches under the ends of their routes on one gate line, each as two 1.5 um devices
set nlvt sky130_fd_pr__nfet_01v8_lvt
foreach {name x} {xswpa 7.6 xswpb 8.6 xswna 11.4 xswnb 12.4} {
    fet $name $nlvt 1.5 0.15 $x 7.0 down
}
foreach {x0 x1} {7.82 8.38  11.62 12.18} {
    m1v $x0 7.9 8.6
    m1v $x1 7.9 8.6
    lrect m1 [expr {$x0 - 0.115}] 8.6 [expr {$x1 + 0.115}] 9.02
    set x [expr {($x0 + $x1) / 2}]
    v12 $x 8.85
    set y [fy 8.85]
    via via3 [fx $x] $y m4 0.33 0.33 m3 0.33 0.39
    lrect m3 [expr {$x - 0.25}] 8.6 [expr {$x + 0.25}] 9.1
}
foreach x {7.38 8.82 11.18 12.62} {
    v1 $x 7.5
}
m2h 7.5 7.38 12.62
riser vref $xvref 7.5
lrect m1 7.455 6.61 12.545 6.84
v12 9.4 6.72
m3v 3.42 $yD 6.72
lrect m3 3.25 6.55 9.57 6.89

# global risers
dict for {net list} $risers {
    set x [lindex $list 0 0]
    set ys [lmap item $list {lindex $item 1}]
    rect m3 [fx [expr {$x - 0.17}]] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [fx [expr {$x + 0.17}]] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

select top cell
drc check
drc catchup
puts "drc count: [drc list count total]"
save kairn_cdac
gds write ../kairn_cdac.gds
quit -noprompt
