source [file join [file dirname [info script]] kairn_draw.tcl]
begin kairn_comparator

# devices
# a device is placed with its diffusion centred on x and its diffusion's lower edge at y; the gate
# contact sits on the side given (up or down), and the source and drain strips leave on the other
proc fet {name type w l x y side} {
    global geometry

    # the generator's metal1 gives the strips' outer edges and the gate contact's far edge; the
    # strips end on the diffusion's edge away from the gate contact
    if {$side eq "up"} {
        set metal [device $name $type $w $l $side m1 $x $y low]
    } else {
        set metal [device $name $type $w $l $side m1 $x [expr {$y + $w}] high]
    }
    lassign $metal mx1 my1 mx2 my2

    set half [expr {($mx2 - $mx1) / 400.0}]
    if {$side eq "up"} {
        set pad [expr {$y + ($my2 - $my1) / 200.0}]
    } else {
        set pad [expr {$y + $w - ($my2 - $my1) / 200.0}]
    }
    dict set geometry $name [list $x $y [expr {$y + $w}] [expr {$half - 0.115}] $pad $side]
}

# tracks and vias
# every track is a horizontal metal2 bar at a fixed height; its ends follow the vias put on it
proc track {key y} {
    global tracks
    dict set tracks $key [list $y]
}

proc onto {key x} {
    global tracks
    dict lappend tracks $key $x
    return [lindex [dict get $tracks $key] 0]
}

# source or drain strip (left or right) to a track, or to the ground rail
proc strip {name which key} {
    global geometry
    lassign [dict get $geometry $name] x ybottom ytop offset pad side
    set xs [expr {$which eq "left" ? $x - $offset : $x + $offset}]
    if {$key eq "rail"} {
        rect m1 [expr {$xs - 0.115}] 0.2 [expr {$xs + 0.115}] [expr {$ybottom + 0.1}]
        return
    }
    set y [onto $key $xs]
    if {$side eq "up"} {
        rect m1 [expr {$xs - 0.115}] $y [expr {$xs + 0.115}] [expr {$ybottom + 0.1}]
    } else {
        rect m1 [expr {$xs - 0.115}] [expr {$ytop - 0.1}] [expr {$xs + 0.115}] $y
    }
    via1 $xs $y
}

proc gate {name key} {
    global geometry
    lassign [dict get $geometry $name] x ybottom ytop offset pad side
    set y [onto $key $x]
    set inside [expr {$side eq "up" ? $pad - 0.1 : $pad + 0.1}]
    rect m1 [expr {$x - 0.115}] [expr {min($y, $inside)}] [expr {$x + 0.115}] [expr {max($y, $inside)}]
    via1 $x $y
}

# a pmos above an nmos on the same gate net, joined straight down in metal1
proc column {upper lower {key ""}} {
    global geometry
    lassign [dict get $geometry $upper] x - - - padupper
    lassign [dict get $geometry $lower] - - - - padlower
    rect m1 [expr {$x - 0.115}] [expr {$padlower - 0.1}] [expr {$x + 0.115}] [expr {$padupper + 0.1}]
    if {$key ne ""} {
        via1 $x [onto $key $x]
    }
}

# a metal3 riser joining one net's tracks in several channels
proc riser {x args} {
    global tracks
    set heights {}
    foreach key $args {
        set y [onto $key $x]
        lappend heights $y
        via via2 $x $y m2 0.37 0.3
    }
    rect m3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$heights] - 0.17}] \
        [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$heights] + 0.17}]
}

set geometry {}
set tracks {}

# channel heights, with the nets that share each height
# xa and xb, outa and outb, whose tracks cannot be mirrored, run side by side between two tracks of
# one quiet or common net, so that each sees the same neighbours
# in the pair's channel the inputs and the drains swap heights at the axis instead
# the nmos row grew by 1 um for the latch and the pmos row by 1 um, less the 0.5 um freed by the
# integration capacitors' gate track
foreach {y keys} {
    0.8 {c.q c.qb}  1.25 {c.clkb c.tail c.cmp}  1.7 {c.outa c.outb}  2.15 {c.xa c.xb}
    5.3 {g.qb}  5.75 {g.q}  6.2 {g.clkbshield}  6.65 {g.outb}  7.1 {g.outa}  7.55 {g.clkb}
    11.0 {r.q r.qb}  11.45 {r.qs r.qr}  11.9 {r.clkb r.tail r.cmp}  12.35 {r.outa r.outb}
    12.8 {r.xa r.xb}  13.25 {r.vdd}
    13.75 {a.xbl a.xar}  14.2 {a.xal a.xbr}  14.65 {a.vdd}  15.1 {a.tail}  19.35 {a.innl a.inpr}  19.8 {a.inpl a.innr}
} {
    foreach key $keys {
        track $key $y
    }
}
set yn 2.5
set yp 8.3
set ypair 15.45
set yrail 20.2

# input pair and dummies, ABBABAAB between dummies
# the pattern mirrors inp's fingers onto inn's about the cell's axis, as the latch is mirrored
set pfetlvt sky130_fd_pr__pfet_01v8_lvt
set names {xdummyl xinpa xinna xinnb xinpb xinnc xinpc xinpd xinnd xdummyr}
for {set i 0} {$i < 10} {incr i} {
    fet [lindex $names $i] $pfetlvt 3 0.35 [expr {-5.85 + 1.3 * $i}] $ypair up
}
foreach name [lrange $names 1 8] {
    set x [lindex [dict get $geometry $name] 0]
    set drain [expr {$x < 0 ? "left" : "right"}]
    set source [expr {$x < 0 ? "right" : "left"}]
    set half [expr {$x < 0 ? "l" : "r"}]
    if {[string match xinp* $name]} {
        strip $name $drain a.xa$half
        gate $name a.inp$half
    } else {
        strip $name $drain a.xb$half
        gate $name a.inn$half
    }
    strip $name $source a.tail
}

# dummies shorted to vdd through their gate contact and strip ends
foreach name {xdummyl xdummyr} {
    set x [lindex [dict get $geometry $name] 0]
    rect m1 [expr {$x - 0.435}] [expr {$ypair + 2.7}] [expr {$x + 0.435}] [expr {$yrail + 0.2}]
}

# pmos row, gates down
# the tail is drawn as two mirrored halves so that the latch pmos on either side face vdd
set pfet sky130_fd_pr__pfet_01v8
foreach {name w l x} {
    xclkp 2 0.15 -6.7   xqp2 2 0.15 -5.7   xqp1 2 0.15 -4.7
    xlatpa 2 0.15 -1.5  xtaill 0.75 0.15 -0.5  xtailr 0.75 0.15 0.5  xlatpb 2 0.15 1.5
    xqbp1 2 0.15 4.7   xqbp2 2 0.15 5.7   xoutp 1.3 0.15 6.7
} {
    fet $name $pfet $w $l $x $yp down
}

# nmos row, gates up
set nfet sky130_fd_pr__nfet_01v8
foreach {name w x} {
    xclkn 1 -6.7     xqn2 0.63 -5.7    xqn1 0.63 -4.7   xresxa 0.42 -3.6  xresa 0.42 -2.6
    xlatna 2 -1.5    xrestail 0.42 0.0 xlatnb 2 1.5     xresb 0.42 2.6    xresxb 0.42 3.6
    xqbn1 0.63 4.7   xqbn2 0.63 5.7    xoutn 0.65 6.7
} {
    fet $name $nfet $w 0.15 $x $yn up
}

# pmos sources and drains
foreach {name which key} {
    xclkp right r.clkb xclkp left r.vdd
    xqp2 left r.q xqp2 right r.qs
    xqp1 left r.qs xqp1 right r.vdd
    xlatpa right r.xa xlatpa left r.outa
    xtaill right r.tail xtaill left r.vdd
    xtailr left r.tail xtailr right r.vdd
    xlatpb left r.xb xlatpb right r.outb
    xqbp1 right r.qr xqbp1 left r.vdd
    xqbp2 right r.qb xqbp2 left r.qr
    xoutp left r.cmp xoutp right r.vdd
} {
    strip $name $which $key
}

# nmos sources and drains
foreach {name which key} {
    xclkn right c.clkb xclkn left rail
    xqn2 right c.q xqn2 left rail
    xqn1 left c.q xqn1 right rail
    xresxa right c.xa xresxa left rail
    xresa right c.outa xresa left rail
    xlatna left c.outa xlatna right rail
    xrestail left c.tail xrestail right rail
    xlatnb right c.outb xlatnb left rail
    xresb left c.outb xresb right rail
    xresxb left c.xb xresxb right rail
    xqbn1 right c.qb xqbn1 left rail
    xqbn2 left c.qb xqbn2 right rail
    xoutn left c.cmp xoutn right rail
} {
    strip $name $which $key
}

# gates
column xclkp xclkn
column xqp2 xqn2 g.qb
column xqp1 xqn1 g.outa
column xlatpa xlatna g.outb
column xlatpb xlatnb g.outa
column xqbp1 xqbn1 g.outb
column xqbp2 xqbn2 g.q
column xoutp xoutn g.qb
foreach name {xtaill xtailr xresxa xresa xrestail xresb xresxb} {
    gate $name g.clkb
}

# risers between the channels
# the pairs of risers sit mirrored about the pair's axis so that xa and xb, outa and outb carry
# the same wiring
riser 0.0 a.tail r.tail c.tail
riser -0.9 a.xal r.xa c.xa
riser 0.9 a.xbr r.xb c.xb
riser -1.9 r.outa g.outa c.outa
riser 1.9 r.outb g.outb c.outb
riser -6.2 r.clkb g.clkb g.clkbshield c.clkb
riser -5.2 r.q g.q c.q
riser 5.2 r.qb g.qb c.qb
riser 6.2 r.cmp c.cmp

# pair drains cross over at the axis
# xa and xb swap heights between the two halves, so that both see the tail and vdd tracks alike,
# and xb bridges the crossing in metal1
onto a.xal 0.0
onto a.xar 0.0
rect m2 -0.15 13.75 0.15 14.2
onto a.xbl -0.55
onto a.xbr 0.55
via1 -0.55 13.75
via1 0.55 14.2
rect m1 -0.665 13.75 -0.435 14.315
rect m1 -0.665 14.085 0.665 14.315

# input tracks cross over at the axis
# inp runs above inn on the left half and below it on the right, so that both nets see the tail
# strips and the vdd rail alike, and inn bridges the crossing in metal3
onto a.inpl -0.1
onto a.inpr -0.1
rect m2 -0.25 19.35 0.05 19.8
onto a.innl -0.65
via via2 -0.65 19.35 m2 0.37 0.3
via via2 0.8 19.8 m2 0.37 0.3
rect m3 -0.82 19.18 0.97 19.52
rect m3 0.63 19.18 0.97 19.97

# vdd from the pmos sources up both edges to the tap rail
foreach x {-7.35 7.35} {
    rect m2 [expr {$x - 0.15}] 13.1 [expr {$x + 0.15}] [expr {$yrail + 0.4}]
    via1 $x [expr {$yrail + 0.2}]
}
foreach key {r.vdd a.vdd} {
    onto $key -7.35
    onto $key 7.35
}
foreach key {g.clkb g.clkbshield} {
    onto $key 6.2
}

# tracks
dict for {key entry} $tracks {
    set y [lindex $entry 0]
    set xs [lrange $entry 1 end]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
}

# well, taps and rails
rect nwell -7.7 7.75 7.7 [expr {$yrail + 0.65}]
rail n -7.35 7.35 [expr {$yrail + 0.2}] 0.35
rect m1 -7.5 $yrail 7.5 [expr {$yrail + 0.4}]
rail p -7.35 7.35 0.2 0.35
rect m1 -7.5 0.0 7.5 0.4

# ports
pin vdd m1 -1.0 $yrail 1.0 [expr {$yrail + 0.4}]
pin vss m1 -1.0 0.0 1.0 0.4
pin inp m2 -3.9 19.65 -2.6 19.95
pin inn m2 2.6 19.65 3.9 19.95
pin clk m1 -6.815 5.0 -6.585 7.7
pin cmp m3 6.03 1.5 6.37 10.0

select top cell
drc check
drc catchup
puts "drc count: [drc list count total]"
save $top
gds write ../$top.gds
quit -noprompt
