set cellname jestr_schmitt
cellname rename (UNNAMED) $cellname

set pins {}
set verticals {}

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
# With sdown a single-finger device takes its source to the lower channel too.
# (x, y) is the lower left corner of the diffusion. Returns the right edge of the tap.
proc mos {type x y w l nf d g s b {well 1} {sdown 0}} {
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
                if {$s ne $d} { pin $s [expr {$sdown ? "down" : "up"}] $xm $ys }
            } else {
                stack $xm $ys m2
            }
            set xs1 $xm
        } else {
            r m1 [expr {$cx - 0.03}] $yd [expr {$cx + $c + 0.03}] [expr {$y + $wf}]
            if {$i == 1} { set xd0 $xm; pin $d down $xm $yd; stack $xm $yd } else { stack $xm $yd m2 }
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

# high-po resistor segment of extracted length l along y from (x, y): contacts 2.16 um long at both ends
proc segment {x y l} {
    set yb [expr {$y + 2.16}]
    set yt [expr {$yb + $l - 0.16}]
    r xpc [expr {$x - 0.175}] $y [expr {$x + 0.175}] $yb
    r ppolyres [expr {$x - 0.175}] $yb [expr {$x + 0.175}] $yt
    r xpc [expr {$x - 0.175}] $yt [expr {$x + 0.175}] [expr {$yt + 2.16}]
    foreach yc [list [expr {$y + 1.08}] [expr {$yt + 1.08}]] {
        r mcon [expr {$x - 0.085}] [expr {$yc - 0.9}] [expr {$x + 0.085}] [expr {$yc + 0.9}]
        r m1 [expr {$x - 0.125}] [expr {$yc - 0.95}] [expr {$x + 0.125}] [expr {$yc + 0.95}]
    }
    return [expr {$yt + 1.08}]
}

# n segments in series, joined alternately at the top and the bottom; both ends are at the bottom
proc serpentine {x y n l pitch a b} {
    for {set i 0} {$i < $n} {incr i} {
        set xi [expr {$x + $i * $pitch}]
        set ytop [segment $xi $y $l]
        if {$i % 2 == 0 && $i + 1 < $n} {
            r m1 [expr {$xi - 0.125}] [expr {$ytop - 0.15}] [expr {$xi + $pitch + 0.125}] [expr {$ytop + 0.15}]
        }
        if {$i % 2 == 1 && $i + 1 < $n} {
            r m1 [expr {$xi - 0.125}] [expr {$y + 0.93}] [expr {$xi + $pitch + 0.125}] [expr {$y + 1.23}]
        }
    }
    stack $x [expr {$y + 1.08}]
    pin $a top $x [expr {$y + 1.08}]
    set xe [expr {$x + ($n - 1) * $pitch}]
    stack $xe [expr {$y + 1.08}]
    pin $b top $xe [expr {$y + 1.08}]
}

# transistor row, left to right; all diffusions start at y = 0
set x 0.0
set gap 2.6
proc place {args} {
    global x gap
    set right [mos [lindex $args 0] $x 0 {*}[lrange $args 1 end]]
    set x [expr {$right + $gap}]
}

# bias diode and tail
place n 1 2 1 IBIAS IBIAS VSS VSS
place n 9 2 9 TAIL IBIAS VSS VSS

# R1 short with its half-size dummies and gate drivers
place p 0.84 0.15 1 INB INTEG VDD VDD
place n 0.42 0.15 1 INB INTEG VSS VSS
place p 0.84 0.15 1 INP INB VDD VDD
place n 0.42 0.15 1 INP INB VSS VSS
place n 1 0.15 1 VREF INB VREF VSS
place n 2 0.15 1 VREF INP VTH VSS
place p 2 0.15 1 VREF INB VTH VDD
place p 1 0.15 1 VREF INP VREF VDD

# pair ABBA between dummies, each half W = 4 in two fingers
place n 2 1 1 VSS VSS VSS VSS
place n 4 1 2 YA VIN TAIL VSS
place n 4 1 2 YB VREF TAIL VSS
place n 4 1 2 YB VREF TAIL VSS
place n 4 1 2 YA VIN TAIL VSS
place n 2 1 1 VSS VSS VSS VSS

# loads: diode halves ABBA between dummies, cross-coupled pair mirrored about the centre
place p 0.5 1.25 1 VDD VDD VDD VDD
place p 0.42 1.8 1 YA YB VDD VDD
place p 0.5 1.25 1 YA YA VDD VDD
place p 0.5 1.25 1 YB YB VDD VDD
place p 0.5 1.25 1 YB YB VDD VDD
place p 0.5 1.25 1 YA YA VDD VDD
place p 0.42 1.8 1 YB YA VDD VDD
place p 0.5 1.25 1 VDD VDD VDD VDD

# output mirrors
place p 1.5 0.3 1 Z YA VDD VDD
place p 1.5 0.3 1 N1 YB VDD VDD
place n 2.5 1 1 N1 N1 VSS VSS
place n 2.5 1 1 Z N1 VSS VSS

# output, TRIPB and TRH inverters
place p 0.84 0.15 1 TRIP Z VDD VDD
place n 0.42 0.15 1 TRIP Z VSS VSS
place p 0.42 0.15 1 TRIPB TRIP VDD VDD
place n 0.42 0.15 1 TRIPB TRIP VSS VSS
place p 0.42 0.15 1 TRH TRIPB VDD VDD
place n 0.42 0.15 1 TRH TRIPB VSS VSS
set xrow $x

# resistors above the upper channel: R1 as four segments of 55 um, R2 as 128 of 50 um
set ytop 0.0
foreach p $pins {
    if {[lindex $p 1] eq "up" && [lindex $p 3] > $ytop} { set ytop [lindex $p 3] }
}
set ytop [expr {$ytop + 1.5}]
set nets {}
foreach p $pins { lappend nets [lindex $p 0] }
set ypass [expr {$ytop + 0.8 * ([llength [lsort -unique $nets]] + 3) + 3.0}]
serpentine 1.1 $ypass 4 55 1.2 VTH VREF
serpentine 7.1 $ypass 128 50 1.2 VREF TRH

# channels: one m2 track per net above the row and one below, m3 drops to them,
# and an m3 link at the left for a net that has tracks in both
set up {}
set down {}
foreach p $pins {
    lassign $p net dir
    if {$dir eq "down"} { lappend down $net } else { lappend up $net }
}
# the fast nets nearest the row with free tracks (-) between them, since YA to YB coupling counts twice
proc order {nets} {
    set out {}
    foreach net {YA - - YB - - Z - N1} {
        if {$net eq "-" || [lsearch $nets $net] >= 0} { lappend out $net }
    }
    foreach net [lsort -unique $nets] { if {[lsearch [concat $out VSS] $net] < 0} { lappend out $net } }
    if {[lsearch $nets VSS] >= 0} { lappend out VSS }
    return $out
}
set up [order $up]
set down [order $down]
set ybot 0.0
foreach p $pins {
    if {[lindex $p 1] eq "down" && [lindex $p 3] < $ybot} { set ybot [lindex $p 3] }
}
set ybot [expr {$ybot - 1.5}]
set xlink -4.0
set xmin {}
set xmax {}
foreach net [lsort -unique [concat $up $down]] {
    if {$net ne "-" && [lsearch $up $net] >= 0 && [lsearch $down $net] >= 0} {
        set yt [expr {$ytop + 0.8 * [lsearch $up $net]}]
        set yb [expr {$ybot - 0.8 * [lsearch $down $net]}]
        set xl $xlink
        set xlink [expr {$xlink - 0.8}]
        r m3 [expr {$xl - 0.2}] $yb [expr {$xl + 0.2}] $yt
        via2at $xl $yt
        via2at $xl $yb
        lappend verticals [list $xl $yb $yt $net]
        dict set xmin $net $xl
        dict set xmax $net $xl
    }
}
foreach p $pins {
    lassign $p net dir px py
    if {$dir eq "down"} {
        set yt [expr {$ybot - 0.8 * [lsearch $down $net]}]
        set ch b
    } else {
        set yt [expr {$ytop + 0.8 * [lsearch $up $net]}]
        set ch t
    }
    r m3 [expr {$px - 0.2}] [expr {min($py, $yt) - 0.2}] [expr {$px + 0.2}] [expr {max($py, $yt) + 0.2}]
    via2at $px $yt
    lappend verticals [list $px [expr {min($py, $yt)}] [expr {max($py, $yt)}] $net]
    set key "$ch$net"
    if {![dict exists $xmin $key]} {
        dict set xmin $key $px
        dict set xmax $key $px
        if {[dict exists $xmin $net]} {
            dict set xmin $key [dict get $xmin $net]
            dict set xmax $key [dict get $xmax $net]
        }
    }
    if {$px < [dict get $xmin $key]} { dict set xmin $key $px }
    if {$px > [dict get $xmax $key]} { dict set xmax $key $px }
}
set k 0
foreach net $up {
    set yt [expr {$ytop + 0.8 * $k}]
    incr k
    if {$net eq "-"} continue
    r m2 [expr {[dict get $xmin t$net] - 0.2}] [expr {$yt - 0.2}] [expr {[dict get $xmax t$net] + 0.2}] [expr {$yt + 0.2}]
}
set k 0
foreach net $down {
    set yb [expr {$ybot - 0.8 * $k}]
    incr k
    if {$net eq "-"} continue
    r m2 [expr {[dict get $xmin b$net] - 0.2}] [expr {$yb - 0.2}] [expr {[dict get $xmax b$net] + 0.2}] [expr {$yb + 0.2}]
}

# two drops of different nets closer than the m3 pitch would short: then the GDS is deleted, so make stops
set clashes 0
foreach a $verticals {
    foreach b $verticals {
        lassign $a xa1 ya1 ya2 na
        lassign $b xb1 yb1 yb2 nb
        if {$na ne $nb && abs($xa1 - $xb1) < 0.7 && $ya1 < $yb2 + 0.8 && $yb1 < $ya2 + 0.8} {
            puts "CLASH $a $b"
            incr clashes
        }
    }
}

# ports on the tracks
set i 0
foreach net {VIN VTH INTEG TRIP IBIAS VDD VSS} {
    if {[lsearch $up $net] >= 0} {
        set yt [expr {$ytop + 0.8 * [lsearch $up $net]}]
        set xp [dict get $xmin t$net]
    } else {
        set yt [expr {$ybot - 0.8 * [lsearch $down $net]}]
        set xp [dict get $xmin b$net]
    }
    box values [f [expr {$xp - 0.1}]] [f [expr {$yt - 0.1}]] [f [expr {$xp + 0.1}]] [f [expr {$yt + 0.1}]]
    label $net c metal2
    port make [incr i]
}

select top cell
save $cellname
if {$clashes == 0} { gds write $cellname } else { file delete $cellname.gds }
quit -noprompt
