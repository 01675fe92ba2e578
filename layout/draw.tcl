# Drawing procedures shared by layout/jestr_preamp.tcl and layout/jestr_schmitt.tcl, sourced by both.
# Lengths are in um; a script that sources this keeps its pins in the global list pins, and place uses its
# globals x and gap.

proc f {v} { return [format %.3fum $v] }

proc r {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}

# m1 pad up to m2 (or m3), centred on (x, y)
proc stack {x y {top m3}} {
    r m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$top eq "m2"} return
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# a terminal that a vertical m3 line carries to its net's track in the channel below or above
proc pin {net dir x y} {
    global pins
    lappend pins [list $net $dir $x $y]
}

# tap strip with its contact
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    r $d $x1 $y1 $x2 $y2
    r $c [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# Multi-finger MOS with vertical gates: sources on the even contacts (bar above), drains on the odd ones
# (bar below), gates joined by a poly bar with its contact at the left, body tap at the right.
# With sdown a single-finger device takes its source to the lower channel too, and with nosource its source (for a
# shorted dummy, its one terminal) gets no pin, because a strap over the row joins it.
# (x, y) is the lower left corner of the diffusion. Returns the right edge of the tap.
proc mos {type x y w l nf d g s b {well 1} {sdown 0} {nosource 0}} {
    set wf [expr {double($w) / $nf}]
    set c 0.17
    set p [expr {$c + 0.2 + $l}]
    if {$type eq "n"} { set diff ndiff; set dc ndc; set tk p } else { set diff pdiff; set dc pdc; set tk n }
    set xr [expr {$x + 0.12 + $nf * $p + $c}]
    r $diff $x $y $xr [expr {$y + $wf}]

    # gates and poly bar
    set yb1 [expr {$y - 0.62}]
    set yb2 [expr {$y - 0.30}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x + 0.06 + $i * $p + $c + 0.1}]
        r poly $gx $yb2 [expr {$gx + $l}] [expr {$y + $wf + 0.13}]
    }
    r poly [expr {$x - 0.9}] $yb1 [expr {$gx + $l}] $yb2
    r pc [expr {$x - 0.8}] [expr {$y - 0.545}] [expr {$x - 0.63}] [expr {$y - 0.375}]
    r li [expr {$x - 0.88}] [expr {$y - 0.545}] [expr {$x - 0.55}] [expr {$y - 0.375}]
    r mcon [expr {$x - 0.8}] [expr {$y - 0.545}] [expr {$x - 0.63}] [expr {$y - 0.375}]
    stack [expr {$x - 0.715}] [expr {$y - 0.46}]
    pin $g down [expr {$x - 0.715}] [expr {$y - 0.46}]

    # source and drain contacts, stripes and bars
    set ys [expr {$y + $wf + 0.7}]
    set yd [expr {$y - 1.1}]
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + 0.06 + $i * $p}]
        set xm [expr {$cx + 0.085}]
        r $dc $cx [expr {$y + 0.06}] [expr {$cx + $c}] [expr {$y + $wf - 0.06}]
        r li $cx [expr {$y - 0.02}] [expr {$cx + $c}] [expr {$y + $wf + 0.02}]
        r mcon $cx [expr {$y + 0.06}] [expr {$cx + $c}] [expr {$y + $wf - 0.06}]
        if {$i % 2 == 0} {
            r m1 [expr {$cx - 0.03}] $y [expr {$cx + $c + 0.03}] $ys
            if {$i == 0} {
                set xs0 $xm
                stack $xm $ys
                if {$s ne $d && !$nosource} { pin $s [expr {$sdown ? "down" : "up"}] $xm $ys }
            } else {
                stack $xm $ys m2
            }
            set xs1 $xm
        } else {
            r m1 [expr {$cx - 0.03}] $yd [expr {$cx + $c + 0.03}] [expr {$y + $wf}]
            if {$i == 1} {
                set xd0 $xm
                if {$s ne $d || !$nosource} { pin $d down $xm $yd }
                stack $xm $yd
            } else {
                stack $xm $yd m2
            }
            set xd1 $xm
        }
    }
    r m2 [expr {$xs0 - 0.2}] [expr {$ys - 0.2}] [expr {$xs1 + 0.2}] [expr {$ys + 0.2}]
    r m2 [expr {$xd0 - 0.2}] [expr {$yd - 0.2}] [expr {$xd1 + 0.2}] [expr {$yd + 0.2}]

    # shorted dummy: source joined to drain over the device, so only the drain goes to a track
    if {$s eq $d} {
        r m3 [expr {$xs0 - 0.2}] [expr {$yd - 0.2}] [expr {$xs0 + 0.2}] [expr {$ys + 0.2}]
        r m3 [expr {$xs0 - 0.2}] [expr {$yd - 0.2}] [expr {$xd0 + 0.2}] [expr {$yd + 0.2}]
    }

    # body tap
    set xt [expr {$xr + 0.45}]
    set th [expr {$wf > 0.6 ? $wf : 0.6}]
    tap $tk $xt $y [expr {$xt + 0.47}] [expr {$y + $th}]
    r li [expr {$xt + 0.15}] [expr {$y + 0.07}] [expr {$xt + 0.32}] [expr {$y + $th - 0.07}]
    r mcon [expr {$xt + 0.15}] [expr {$y + 0.15}] [expr {$xt + 0.32}] [expr {$y + $th - 0.15}]
    r m1 [expr {$xt + 0.12}] [expr {$yd - 0.6}] [expr {$xt + 0.35}] [expr {$y + $th - 0.09}]
    set xb [expr {$xt + 0.235}]
    stack $xb [expr {$yd - 0.5}]
    pin $b down $xb [expr {$yd - 0.5}]
    if {$type eq "p" && $well} {
        r nwell [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$xt + 0.77}] [expr {$y + $th + 0.3}]
    }
    return [expr {$xt + 0.47}]
}

proc via2at {x y} {
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# the next device of a row at x, and x moved past it by gap
proc place {args} {
    global x gap
    set right [mos [lindex $args 0] $x 0 {*}[lrange $args 1 end]]
    set x [expr {$right + $gap}]
}
