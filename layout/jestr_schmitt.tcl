set cellname jestr_schmitt
cellname rename (UNNAMED) $cellname

set pins {}
set verticals {}

source [file join [file dirname [info script]] draw.tcl]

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

# One diffusion with a contact stripe for each of nets and a gate between each two, its poly reaching down below
# and up above. (x, y) is the lower left corner. Returns the contacts' centres.
proc fingers {type x y wf l nets {down 0.13} {up 0.13}} {
    set p [expr {0.37 + $l}]
    if {$type eq "n"} { set diff ndiff; set dc ndc } else { set diff pdiff; set dc pdc }
    r $diff $x $y [expr {$x + 0.29 + ([llength $nets] - 1) * $p}] [expr {$y + $wf}]
    set centres {}
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set cx [expr {$x + 0.145 + $i * $p}]
        lappend centres $cx
        r $dc [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $wf - 0.06}]
        r mcon [expr {$cx - 0.085}] [expr {$y + 0.06}] [expr {$cx + 0.085}] [expr {$y + $wf - 0.06}]
        r li [expr {$cx - 0.085}] [expr {$y - 0.02}] [expr {$cx + 0.085}] [expr {$y + $wf + 0.02}]
        r m1 [expr {$cx - 0.115}] $y [expr {$cx + 0.115}] [expr {$y + $wf}]
        if {$i + 1 < [llength $nets]} {
            set gx [expr {$cx + 0.185}]
            r poly $gx [expr {$y - $down}] [expr {$gx + $l}] [expr {$y + $wf + $up}]
        }
    }
    return $centres
}

# m1 stripe along y
proc vline {x y1 y2} {
    r m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# line along x, 0.32 wide
proc hline {layer x1 x2 y} {
    r $layer [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}

# poly contact, with an m1 pad unless metal is 0
proc pcon {x y {metal 1}} {
    r poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    r pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r li [expr {$x - 0.165}] [expr {$y - 0.1}] [expr {$x + 0.165}] [expr {$y + 0.1}]
    if {$metal} {
        r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        r m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# li route onto an m1 stripe
proc licon {x y} {
    r li [expr {$x - 0.085}] [expr {$y - 0.1}] [expr {$x + 0.085}] [expr {$y + 0.1}]
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via1at {x y} {
    r m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Core: an N row (pair, output mirror, inverters) over the tail and a P row of loads above it. YA and YB have one
# m2 track each in the gap between the rows, and no core net but the ports reaches the channels.
set yp 4.15
set yb 3.0
set ya 3.8

# pair ABBA in one diffusion, each half two fingers of W = 2
# The end dummies have gate, source and drain on TAIL, because LVS drops a dummy only when its gate is shorted too.
set pair_gates {TAIL VIN VIN VREF VREF VREF VREF VIN VIN TAIL}
set pair [fingers n 0 0 2 1 {TAIL TAIL YA TAIL YB TAIL YB TAIL YA TAIL TAIL} 0.30]
set outer [lindex $pair_gates 1]
set inner [lindex $pair_gates 3]

# a gate bar for each run of gates on one net, its contact under the drain between them
set gates {}
set i 0
while {$i < 10} {
    set k $i
    while {$k < 9 && [lindex $pair_gates [expr {$k + 1}]] eq [lindex $pair_gates $i]} { incr k }
    set x1 [expr {[lindex $pair $i] + 0.185}]
    set x2 [expr {[lindex $pair $k] + 1.185}]
    r poly $x1 -0.62 $x2 -0.30
    set xc [expr {$k == $i ? $x1 + 0.5 : [lindex $pair [expr {$i + 1}]]}]
    lappend gates [list [lindex $pair_gates $i] $xc]
    set i [expr {$k + 1}]
}

# output mirror MN2, MN1 in one diffusion, left of the pair
set xz -4.8
set mn [fingers n [expr {$xz - 0.145}] 0 2.5 1 {Z VSS N1} 0.30]
r poly [expr {[lindex $mn 0] + 0.185}] -0.62 [expr {[lindex $mn 2] + 0.165}] -0.30
pcon [lindex $mn 2] -0.46
vline [lindex $mn 2] 0 -0.62

# output inverter beside Z
# MN9 sits in the gap, so that the inverter's gate on Z is short.
set yn [expr {$yp - 1.12}]
set mn9 [fingers n [expr {$xz - 1.225}] $yn 0.42 0.15 {TRIP VSS}]
set mp9 [fingers p [expr {$xz - 1.225}] $yp 0.84 0.15 {TRIP VDD}]
set xg [expr {[lindex $mn9 0] + 0.185}]
r poly $xg [expr {$yn + 0.42}] [expr {$xg + 0.15}] $yp
r poly $xg [expr {$ya - 0.135}] [expr {$xz - 0.285}] [expr {$ya + 0.135}]
pcon [expr {$xz - 0.45}] $ya
r m1 [expr {$xz - 0.45}] [expr {$ya - 0.085}] $xz [expr {$ya + 0.085}]
vline [lindex $mn9 0] $yn $yp
via1at [lindex $mn9 0] [expr {$yn + 0.21}]
set core_ports [dict create TRIP [list [lindex $mn9 0] [expr {$yn + 0.21}]]]

# TRIPB inverter beside it
# TRIP has no channel track, because its load held down the pulse that RST2 ends. Its port is a pad in the core.
set mn11 [fingers n [expr {$xz - 2.305}] $yn 0.42 0.15 {TRIPB VSS}]
set mp11 [fingers p [expr {$xz - 2.305}] $yp 0.42 0.15 {TRIPB VDD}]
set xg [expr {[lindex $mn11 0] + 0.185}]
r poly $xg [expr {$yn + 0.42}] [expr {$xg + 0.15}] $yp
r poly $xg [expr {$ya - 0.135}] [expr {[lindex $mn11 1] + 0.305}] [expr {$ya + 0.135}]
pcon [expr {[lindex $mn11 1] + 0.14}] $ya
r m1 [expr {[lindex $mn11 1] + 0.14}] [expr {$ya - 0.085}] [lindex $mn9 0] [expr {$ya + 0.085}]
vline [lindex $mn11 0] $yn $yp
hline m1 -7.8 [lindex $mn11 0] [expr {$yn + 0.21}]
stack -7.8 [expr {$yn + 0.21}]
pin TRIPB down -7.8 [expr {$yn + 0.21}]

# inverters' sources, clear of Z
set xv [expr {$xz - 1.6}]
vline [lindex $mn9 1] $yn [expr {$yn - 0.28}]
vline [lindex $mn11 1] $yn [expr {$yn - 0.28}]
r m1 [expr {$xv - 0.115}] [expr {$yn - 0.36}] [expr {[lindex $mn9 1] + 0.115}] [expr {$yn - 0.2}]
vline $xv [expr {$yn - 0.36}] -1.3

# P row: MPO over Z, MPN over N1, cross-coupled loads, diode loads ABBA
set mpo [fingers p [expr {$xz - 0.145}] $yp 1.5 0.3 {Z VDD} 0]
set mpn [fingers p [expr {[lindex $mn 2] - 0.815}] $yp 1.5 0.3 {VDD N1} 0]
set mx [fingers p -1.6 $yp 0.42 1.8 {YB VDD YA} 0]
set ybar [expr {$yp - 0.64}]
set md [fingers p 3.61 $yp 0.5 1.25 {YA VDD YB VDD YA} [expr {$yp - $ybar - 0.16}]]

# Z and N1 straight across the gap
vline $xz 2.5 $yp
vline [lindex $mn 2] 2.5 $yp

# gates into the gap: MPO and XB on YA, MPN and XA on YB, their contacts clear of the drains beside them
set xo [expr {$xz + 1.0}]
set xn [expr {$xz + 1.2}]
set gx [expr {$xz + 0.185}]
r poly $gx [expr {$ya - 0.135}] [expr {$gx + 0.3}] $yp
r poly $gx [expr {$ya - 0.135}] [expr {$xo + 0.165}] [expr {$ya + 0.135}]
pcon $xo $ya
via1at $xo $ya
set gx [expr {[lindex $mpn 0] + 0.185}]
r poly $gx [expr {$yb - 0.135}] [expr {$gx + 0.3}] $yp
r poly [expr {$xn - 0.165}] [expr {$yb - 0.135}] [expr {$gx + 0.3}] [expr {$yb + 0.135}]
pcon $xn $yb
via1at $xn $yb
foreach {i y} [list 0 $ya 1 $yb] {
    set gx [expr {[lindex $mx $i] + 0.185}]
    set xc [expr {$gx + 0.9}]
    r poly $gx [expr {$yp - 0.13}] [expr {$gx + 1.8}] $yp
    r poly [expr {$xc - 0.165}] [expr {$y - 0.135}] [expr {$xc + 0.165}] $yp
    pcon $xc $y
    via1at $xc $y
}

# diode gates to their own drains, on bars under the row
foreach {x1 x2 xc} [list 3.59 [expr {[lindex $md 0] + 1.435}] [lindex $md 0] \
        [expr {[lindex $md 1] + 0.185}] [expr {[lindex $md 3] - 0.185}] [lindex $md 2] \
        [expr {[lindex $md 3] + 0.185}] [expr {[lindex $md 4] + 0.165}] [lindex $md 4]] {
    r poly $x1 [expr {$ybar - 0.16}] $x2 [expr {$ybar + 0.16}]
    pcon $xc $ybar
}

# YA: the pair's drains up to the track, XA's drain on the same stripe
vline [lindex $pair 2] 2.0 $yp
vline [lindex $pair 8] 2.0 [expr {$ya + 0.16}]
vline [lindex $md 0] $yp [expr {$ya - 0.16}]
vline [lindex $md 4] $yp [expr {$ya - 0.16}]
foreach xv [list [lindex $pair 2] [lindex $pair 8] [lindex $md 0] [lindex $md 4]] { via1at $xv $ya }
r m2 $xo [expr {$ya - 0.07}] [lindex $pair 8] [expr {$ya + 0.07}]

# YB
vline [lindex $pair 4] 2.0 [expr {$yb + 0.16}]
vline [lindex $pair 6] 2.0 [expr {$yb + 0.16}]
vline [lindex $mx 0] $yp [expr {$yb - 0.16}]
vline [lindex $md 2] $yp [expr {$yb - 0.16}]
foreach xv [list [lindex $pair 4] [lindex $pair 6] [lindex $mx 0] [lindex $md 2]] { via1at $xv $yb }
r m1 [expr {[lindex $md 2] - 0.16}] $yb [expr {[lindex $md 2] + 0.16}] $ybar
r m2 $xn [expr {$yb - 0.07}] [lindex $pair 6] [expr {$yb + 0.07}]

# tail: M0 and MT's nine fingers, all of W = 1, in one diffusion under the pair
set yt -2.9
set mt [fingers n -0.26 $yt 1 2 {TAIL VSS TAIL VSS TAIL VSS TAIL VSS TAIL VSS IBIAS} 0.30]
set xb [lindex $mt 10]
r poly [expr {[lindex $mt 0] + 0.185}] [expr {$yt - 0.62}] [expr {$xb + 0.165}] [expr {$yt - 0.30}]
pcon $xb [expr {$yt - 0.46}]
vline $xb $yt [expr {$yt - 0.46}]
set xbias 26.2
hline m1 $xb $xbias [expr {$yt - 0.46}]
stack $xbias [expr {$yt - 0.46}]
pin IBIAS down $xbias [expr {$yt - 0.46}]

# TAIL bar between the rows
foreach i {0 1 3 5 7 9 10} { vline [lindex $pair $i] 0 -1.55 }
foreach i {0 2 4 6 8} { vline [lindex $mt $i] [expr {$yt + 1}] -1.25 }
r m1 [expr {[lindex $mt 0] - 0.115}] -1.55 [expr {[lindex $mt 8] + 0.115}] -1.25

# pair gates: the outer halves joined in li under the bars, the inner bar out in m2
set xouter 24.6
set xinner 25.4
foreach g $gates {
    lassign $g net xc
    if {$net eq "TAIL"} {
        pcon $xc -0.46 0
        set xs [expr {$xc < [lindex $pair 5] ? [lindex $pair 1] : [lindex $pair 9]}]
        r li [expr {min($xc, $xs) - 0.085}] -0.56 [expr {max($xc, $xs) + 0.085}] -0.36
        licon $xs -0.46
    } elseif {$net eq $outer} {
        pcon $xc -0.46 0
        r li [expr {$xc - 0.085}] -1.185 [expr {$xc + 0.085}] -0.46
    } else {
        pcon $xc -0.46
        via1at $xc -0.46
        hline m2 $xc $xinner -0.46
    }
}
r li [expr {[lindex $pair 2] - 0.085}] -1.185 [expr {$xouter + 0.085}] -1.015
licon $xouter -1.1
stack $xouter -1.1
pin $outer down $xouter -1.1
stack $xinner -0.46
pin $inner down $xinner -0.46

# VSS rail under the tail, and the mirror's line joined to it
foreach i {1 3 5 7 9} { vline [lindex $mt $i] $yt [expr {$yt - 1.15}] }
vline [lindex $mn 1] 0 -1.3
r m1 -6.65 -1.45 -1.1 -1.15
r m1 -6.65 [expr {$yt - 1.4}] -6.35 -1.15
tap p -6.5 -1.53 -1.1 -1.06
r li -6.35 -1.46 -1.25 -1.13
r mcon -6.35 -1.38 -1.25 -1.21
set yr [expr {$yt - 1.15}]
tap p -7.2 [expr {$yr - 0.235}] 23.9 [expr {$yr + 0.235}]
r li -7.05 [expr {$yr - 0.165}] 23.75 [expr {$yr + 0.165}]
r mcon -7.05 [expr {$yr - 0.085}] 23.75 [expr {$yr + 0.085}]
r m1 -7.2 [expr {$yr - 0.25}] 23.9 [expr {$yr + 0.25}]
stack -7.0 $yr
pin VSS down -7.0 $yr

# VDD rail over the n-well tap
foreach xv [list [lindex $mp11 1] [lindex $mp9 1] [lindex $mpo 1] [lindex $mpn 0] [lindex $mx 1] [lindex $md 1] [lindex $md 3]] {
    vline $xv $yp 6.5
}
tap n -7.3 6.0 10.5 6.47
r li -7.15 6.07 10.35 6.40
r mcon -7.15 6.15 10.35 6.32
r m1 -7.9 6.0 10.5 6.5
r nwell -7.5 [expr {$yp - 0.3}] 10.68 6.8
stack -7.7 6.25
pin VDD up -7.7 6.25

# periphery in a row right of the core
set x 28.0
set gap 2.6

# R1 short with its half-size dummies and gate drivers
place p 0.84 0.15 1 INB INTEG VDD VDD
place n 0.42 0.15 1 INB INTEG VSS VSS
place p 0.84 0.15 1 INP INB VDD VDD
place n 0.42 0.15 1 INP INB VSS VSS
place n 1 0.15 1 VREF INB VREF VSS
place n 2 0.15 1 VREF INP VTH VSS
place p 2 0.15 1 VREF INB VTH VDD
place p 1 0.15 1 VREF INP VREF VDD

# TRH inverter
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
# VSS farthest from the row
proc order {nets} {
    set out {}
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
set xlink -9.5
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

# ports on the tracks, TRIP on its pad in the core
set i 0
foreach net {VIN VTH INTEG TRIP IBIAS VDD VSS} {
    if {[dict exists $core_ports $net]} {
        lassign [dict get $core_ports $net] xp yt
    } elseif {[lsearch $up $net] >= 0} {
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
