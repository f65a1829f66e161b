proc begin {name} {
    global top
    cellname create $name
    load $name
    snap internal
    set top $name
}

# microns to internal units of 5 nm
proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

# boxes
proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc patch {layer x y width height} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# labels, and pins as labels made ports
proc mark {name layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    mark $name $layer $x1 $y1 $x2 $y2
    port make
}

# vias
# a cut of the kit's size centred on x y, painted after the metals around it, each given as
# layer, width and height
proc via {cut x y args} {
    foreach {layer width height} $args {
        patch $layer $x $y $width $height
    }
    set size [dict get {via1 0.26 via2 0.28 via3 0.32} $cut]
    patch $cut $x $y $size $size
}

proc via1 {x y} {
    via via1 $x $y m1 0.26 0.32
}

# taps
# a substrate (p) or well (n) tap 0.6 um high on the given side of y; returns its metal1's centre
proc tap {kind x y side} {
    if {$side eq "up"} { set y0 $y } else { set y0 [expr {$y - 0.6}] }
    rect ${kind}sd [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] [expr {$y0 + 0.6}]
    rect ${kind}sc [expr {$x - 0.085}] [expr {$y0 + 0.13}] [expr {$x + 0.085}] [expr {$y0 + 0.47}]
    rect li [expr {$x - 0.085}] [expr {$y0 + 0.05}] [expr {$x + 0.085}] [expr {$y0 + 0.55}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.215}] [expr {$x + 0.085}] [expr {$y0 + 0.385}]
    rect m1 [expr {$x - 0.115}] [expr {$y0 + 0.15}] [expr {$x + 0.115}] [expr {$y0 + 0.45}]
    return [list $x [expr {$y0 + 0.3}]]
}

# a tap rail along x, 0.4 um high and centred on y, up to its mcon, which stops the given inset
# short of the rail's ends; the rail's metal1 is the block's
proc rail {kind x1 x2 y inset} {
    rect ${kind}sd $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect ${kind}sc [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + $inset}] [expr {$y - 0.085}] [expr {$x2 - $inset}] [expr {$y + 0.085}]
}

# devices
# kit cell at the origin, the given values over the generator's defaults
proc kit {name device args} {
    set p [sky130::${device}_defaults]
    foreach {key value} $args {
        dict set p $key $value
    }
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$p
}

# kit mos at the origin, no guard ring, gate contact up or down, other generator values after
# returns the bounding box of the given layers, in the top cell's internal units
proc generate {name device w l side layers args} {
    global top
    kit $name $device w $w l $l guard 0 [expr {$side eq "up" ? "botc" : "topc"}] 0 {*}$args

    # selecting in the top cell would also pick up wiring already painted there, so the
    # layers are measured in the device's own cell and offset by the instance's position
    select cell $name
    lassign [box values] ix iy
    load [instance list celldef $name]
    select top cell
    lassign [box values] cx cy
    select area $layers
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load $top

    set dx [expr {$ix - $cx}]
    set dy [expr {$iy - $cy}]
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# kit mos with the box of the given layers centred on x and its low or high edge at y; returns
# that box after the move, in internal units
proc device {name device w l side layers x y edge args} {
    lassign [generate $name $device $w $l $side $layers {*}$args] x1 y1 x2 y2
    set dx [expr {[u $x] - ($x1 + $x2) / 2}]
    set dy [expr {[u $y] - ($edge eq "low" ? $y1 : $y2)}]
    shift $name $dx $dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# any other kit cell, its bounding box's centre or low edge put on x and on y
proc place {name device x y xedge yedge args} {
    kit $name $device {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set xfrom [expr {$xedge eq "low" ? $x1 : ($x1 + $x2) / 2}]
    set yfrom [expr {$yedge eq "low" ? $y1 : ($y1 + $y2) / 2}]
    shift $name [expr {[u $x] - $xfrom}] [expr {[u $y] - $yfrom}]
}

# move an instance by internal units of either sign
proc shift {name dx dy} {
    select cell $name
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
}
