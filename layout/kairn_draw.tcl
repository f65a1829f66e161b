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

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# kit mos at the origin, no guard ring, gate contact up or down, other generator values after
# returns the bounding box of the given layers, in the top cell's internal units
proc generate {name device w l side layers args} {
    global top
    set p [sky130::${device}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    if {$side eq "up"} { dict set p botc 0 } else { dict set p topc 0 }
    foreach {key value} $args { dict set p $key $value }
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$p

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

# move an instance by internal units of either sign
proc shift {name dx dy} {
    select cell $name
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
}
