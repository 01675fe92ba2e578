set cellname jestr_switches
cellname rename (UNNAMED) $cellname

# an error below must leave no GDS behind, so that make stops
file delete -force $cellname.gds

proc f {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

proc r {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}

# One row of NMOS over the VSS tap, one of PMOS under the VDD tap, and the channel between them. A switch's gates go
# outward to their phase's li tracks, two below the NMOS row and two above the PMOS row, so no gate wiring runs
# beside the analog nets in the channel. The drivers' gates are continuous poly with their contacts in the channel.
# RST2's devices are 6 um single fingers, too tall for the rows, so there the NMOS and PMOS stand side by side on
# the lower tracks, whose phases swap at each change of type.
set yvss 0.245
set ynfar 0.92
set ynnear [expr {$ynfar + 0.55}]
set yn [expr {$ynnear + 0.45}]
set yp [expr {$yn + 4.68}]
set ypnear [expr {$yp + 0.45}]
set ypfar [expr {$yp + 1.0}]
set yvdd [expr {$yp + 1.845}]
set level [list 1 [expr {$yn + 1.28}] 2 [expr {$yn + 1.83}] 3 [expr {$yn + 2.38}] 4 [expr {$yn + 2.93}]]

# each phase's track, the dummies' nearest their row and the switches' further out
set tracks {
    n,A3 near n,A4 far p,A4 near p,A3 far
    n,RB1 near n,R1 far p,R1 near p,RB1 far
    A,C2B near A,C2 far
    B,C2 near B,C2B far
    C,C2B near C,C2 far
}
proc ytrack {key net} {
    global tracks ynfar ynnear ypnear ypfar
    set t [dict get $tracks $key,$net]
    if {$key eq "p"} { return [expr {$t eq "near" ? $ypnear : $ypfar}] }
    return [expr {$t eq "near" ? $ynnear : $ynfar}]
}

# Every analog contact carries li to its net's m1 bar. RST2's GOUT bar runs high, where of the GSUM devices only
# RST2 itself reaches, and the GSUM and GMID bars run low.
set bars [list PIX [expr {$yn + 1.83}] AIN [expr {$yn + 1.83}] AOUT [expr {$yn + 1.83}] \
    GSUM [expr {$yn + 0.6}] GMID [expr {$yn + 0.6}] GOUT [expr {$yn + 4.5}]]

set x 0.0
set gap 0.27
set columns {}
set reach {}
set joins {}
set label {}

proc strap {x y1 y2} {
    r m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

proc mcon {x y} {
    r li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    r m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# poly contact with its li on a gate of length l at gx, centred on y
proc pc {gx l y} {
    set c [expr {$gx + $l / 2.0}]
    r poly [expr {$c - 0.135}] [expr {$y - 0.165}] [expr {$c + 0.135}] [expr {$y + 0.165}]
    r pc [expr {$c - 0.085}] [expr {$y - 0.085}] [expr {$c + 0.085}] [expr {$y + 0.085}]
    r li [expr {$c - 0.175}] [expr {$y - 0.085}] [expr {$c + 0.175}] [expr {$y + 0.085}]
    return $c
}

proc hop {y x1 x2} {
    r li [expr {min($x1, $x2) - 0.085}] [expr {$y - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {$y + 0.085}]
}

proc rise {x y1 y2} {
    if {$y1 == $y2} return
    r li [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
}

proc lv {k} { return [dict get $::level $k] }

# A diffusion strip from x with a contact on every terminal and vertical gates between them. NMOS (n) and lower
# PMOS (pb) strips sit on yn, PMOS (p) strips hang from yp. Contacts and gates are kept as cx(NAME,i) and gx(NAME,i).
# The analog nets' contacts carry li alone.
proc strip {name type x w l terms gates} {
    global yn yp cx gx bars
    if {$type eq "p"} {
        set y1 [expr {$yp - $w}]
        set y2 $yp
    } else {
        set y1 $yn
        set y2 [expr {$yn + $w}]
    }
    if {$type eq "n"} { set diff ndiff; set dc ndc } else { set diff pdiff; set dc pdc }
    set p [expr {0.37 + $l}]
    set n [llength $gates]
    r $diff $x $y1 [expr {$x + 0.29 + $n * $p}] $y2
    for {set i 0} {$i <= $n} {incr i} {
        set c [expr {$x + 0.06 + $i * $p}]
        set cx($name,$i) [expr {$c + 0.085}]
        r $dc $c [expr {$y1 + 0.06}] [expr {$c + 0.17}] [expr {$y2 - 0.06}]
        r li $c [expr {$y1 - 0.02}] [expr {$c + 0.17}] [expr {$y2 + 0.02}]
        set term [lindex $terms $i]
        if {$term ne "NX" && ![dict exists $bars $term]} {
            r mcon $c [expr {$y1 + 0.06}] [expr {$c + 0.17}] [expr {$y2 - 0.06}]
            r m1 [expr {$c - 0.03}] $y1 [expr {$c + 0.2}] $y2
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        set gx($name,$i) [expr {$x + 0.33 + $i * $p}]
        r poly $gx($name,$i) [expr {$y1 - 0.13}] [expr {$gx($name,$i) + $l}] [expr {$y2 + 0.13}]
    }
    return [expr {$x + 0.29 + $n * $p}]
}

# a switch column: NMOS and PMOS strips on the same contacts, each gate taken out to its phase's track
proc passgate {name nspec pspec} {
    global x gap columns
    set right $x
    foreach side {n p} spec [list $nspec $pspec] {
        if {$spec eq ""} continue
        lassign $spec w l terms gates
        set right [strip $name$side $side $x $w $l $terms $gates]
    }
    lappend columns [list passgate $name $nspec $pspec n]
    set x [expr {$right + $gap}]
}

# one device of RST2's group on the lower tracks of its part (A, B or C)
proc single {name type part spec} {
    global x gap columns
    lassign $spec w l terms gates
    set right [strip ${name}n $type $x $w $l $terms $gates]
    lappend columns [list passgate $name $spec {} $part]
    set x [expr {$right + $gap}]
}

# a driver column: one poly per gate through both strips, contacts placed later by hand
proc driver {name nspec pspec {part n}} {
    global x gap columns gx yn yp
    lassign $nspec w l terms gates
    strip ${name}n n $x $w $l $terms $gates
    lassign $pspec w l terms gates
    set right [strip ${name}p p $x $w $l $terms $gates]
    for {set i 0} {$i < [llength $gates]} {incr i} {
        r poly $gx(${name}n,$i) $yn [expr {$gx(${name}n,$i) + $l}] $yp
    }
    lappend columns [list driver $name $nspec $pspec $part]
    set x [expr {$right + $gap}]
}

proc space {d} {
    global x
    set x [expr {$x + $d}]
}

# a VSS strap from the rail across the row, between a driver and an analog net
proc shield {} {
    global x yvss yvdd
    space 0.6
    strap [expr {$x + 0.115}] $yvss [expr {$yvdd - 0.385}]
    space 0.83
}

# RESET chain: RB1 and R1 out to RST1 on the right
space 1.0
driver R {0.42 0.15 {RB1 VSS R1} {RESET RB1}} {0.84 0.15 {RB1 VDD R1} {RESET RB1}}
shield

# RST1 and ISO between their half-size dummies, mirrored about AIN and the leak device
passgate DRST1B {0.5 0.15 {AOUT AOUT} {RB1}} {1 0.15 {AOUT AOUT} {R1}}
passgate RST1 {1 0.15 {AOUT AIN} {R1}} {2 0.15 {AOUT AIN} {RB1}}
passgate DRST1A {0.5 0.15 {AIN AIN} {RB1}} {1 0.15 {AIN AIN} {R1}}
passgate MLK {0.42 2 {AIN VSS} {VSS}} {}
passgate DISOB {0.42 0.15 {AIN AIN} {A3}} {0.84 0.15 {AIN AIN} {A4}}
passgate ISO {0.84 0.15 {AIN PIX} {A4}} {1.68 0.15 {AIN PIX} {A3}}
passgate DISOA {0.42 0.15 {PIX PIX} {A3}} {0.84 0.15 {PIX PIX} {A4}}
shield
space 1.0

# RESETBAR chain, A1 to A4, its phases alternating towards PIX, with RESETBAR and RESET coming in beside the NAND
driver A12 {0.42 0.15 {A1 VSS A2} {RESETBAR A1}} {0.84 0.15 {A1 VDD A2} {RESETBAR A1}}
driver A34 {0.42 0.15 {A3 VSS A4} {A2 A3}} {0.84 0.15 {A3 VDD A4} {A2 A3}}
set xresetbar [expr {$x + 0.35}]
set xnandreset [expr {$x + 1.05}]
space 1.4

# RST2's NAND with its own RESET inverter, and the C2 inverter
driver RB2 {0.42 0.15 {VSS RB2} {RESET}} {0.84 0.15 {VDD RB2} {RESET}} A
driver NAND {0.84 0.15 {VSS NX C2} {RB2 RESETBAR}} {0.84 0.15 {VDD C2 VDD} {RB2 RESETBAR}} A
driver C {0.42 0.15 {VSS C2B} {C2}} {0.84 0.15 {VDD C2B} {C2}} A
set xwell [expr {$x - $gap + 0.18}]
shield

# RST2 and its second gate between their dummies, in three parts (RST2's NMOS, the PMOS of both, the second gate's
# NMOS) so that GSUM and GMID each lie in one piece and GOUT's dummies sit beside the drivers and at the far end
single DN_B n A {3 0.15 {GOUT GOUT} {C2B}}
single N_RST2 n A {6 0.15 {GOUT GSUM} {C2}}
single DN_A n A {3 0.15 {GSUM GSUM} {C2B}}
set xab $x
space 1.5
set xb0 $x
single DP_A pb B {3 0.15 {GSUM GSUM} {C2}}
single P_RST2 pb B {6 0.15 {GSUM GOUT} {C2B}}
single DP_B pb B {3 0.15 {GOUT GOUT} {C2}}
single DP_D pb B {1 0.15 {GOUT GOUT} {C2}}
single P_RST2M pb B {2 0.15 {GOUT GMID} {C2B}}
single DP_C pb B {1 0.15 {GMID GMID} {C2}}
set xb1 [expr {$x - $gap}]
set xbc $x
space 1.5
single DN_C n C {1 0.15 {GMID GMID} {C2B}}
single N_RST2M n C {2 0.15 {GMID GOUT} {C2}}
single DN_D n C {1 0.15 {GOUT GOUT} {C2B}}
set xright [expr {$x - $gap + 0.6}]

# straps to the rails, the phase tracks and the analog bars
foreach column $columns {
    lassign $column kind name nspec pspec part
    lassign $nspec wn ln nterms
    lassign $pspec wp lp pterms
    for {set i 0} {$i < [llength $nterms]} {incr i} {
        set xc $cx(${name}n,$i)
        set nn [lindex $nterms $i]
        set np [lindex $pterms $i]
        if {$nn eq "VSS"} { strap $xc $yvss $yn }
        if {$np eq "VDD"} { strap $xc $yp $yvdd }
        if {[dict exists $tracks $part,$nn]} {
            set yt [ytrack $part $nn]
            strap $xc [expr {$yt - 0.2}] $yn
            mcon $xc $yt
            dict lappend reach $part,$nn $xc
        }
        if {[dict exists $tracks p,$np]} {
            set yt [ytrack p $np]
            strap $xc $yp [expr {$yt + 0.2}]
            mcon $xc $yt
            dict lappend reach p,$np $xc
        }
        if {[dict exists $bars $nn]} {
            set yb [dict get $bars $nn]
            if {$np eq $nn} {
                rise $xc [expr {$yn + $wn}] [expr {$yp - $wp}]
            } else {
                rise $xc [expr {$yn + $wn}] [expr {max($yn + $wn, $yb + 0.085)}]
            }
            dict lappend joins $nn $xc
        } elseif {$nn eq $np && [dict exists $tracks $part,$nn]} {
            strap $xc $yn $yp
        }
    }
}

# switch gates to their tracks
foreach column $columns {
    lassign $column kind name nspec pspec part
    if {$kind ne "passgate"} continue
    foreach side {n p} spec [list $nspec $pspec] key [list $part p] {
        if {$spec eq ""} continue
        lassign $spec w l terms gates
        set net [lindex $gates 0]
        if {$net eq "VSS"} continue
        set yt [ytrack $key $net]
        set g $gx($name$side,0)
        if {$side eq "n"} {
            r poly $g [expr {$yt - 0.165}] [expr {$g + $l}] $yn
        } else {
            r poly $g $yp [expr {$g + $l}] [expr {$yt + 0.165}]
        }
        dict lappend reach $key,$net [pc $g $l $yt]
    }
}

# the leak device's gate and source to VSS
set c [expr {$gx(MLKn,0) + 1.0}]
set y [expr {$yn - 0.67}]
r poly $gx(MLKn,0) [expr {$y - 0.35}] [expr {$gx(MLKn,0) + 2.0}] $yn
r pc [expr {$c - 0.085}] [expr {$y - 0.085}] [expr {$c + 0.085}] [expr {$y + 0.085}]
r li [expr {$c - 0.085}] 0.07 [expr {$c + 0.085}] [expr {$y + 0.165}]

# RST2's phases swap tracks where NMOS gives way to PMOS and back, one in li and the other over it in m1
set ymid [expr {($ynnear + $ynfar) / 2.0}]
proc bridge {x1 y1 x3 y3} {
    global ymid
    mcon $x1 $y1
    mcon $x3 $y3
    r m1 [expr {$x1 - 0.115}] [expr {min($y1, $ymid) - 0.2}] [expr {$x1 + 0.115}] [expr {max($y1, $ymid) + 0.2}]
    r m1 [expr {$x1 - 0.115}] [expr {$ymid - 0.115}] [expr {$x3 + 0.115}] [expr {$ymid + 0.115}]
    r m1 [expr {$x3 - 0.115}] [expr {min($y3, $ymid) - 0.2}] [expr {$x3 + 0.115}] [expr {max($y3, $ymid) + 0.2}]
}
foreach {xs from to} [list $xab A B $xbc B C] {
    set x1 [expr {$xs + 0.25}]
    set x2 [expr {$x1 + 0.5}]
    set x3 [expr {$x2 + 0.5}]
    foreach net {C2 C2B} {
        set y1 [ytrack $from $net]
        set y3 [ytrack $to $net]
        if {$y1 < $y3} {
            rise $x2 [expr {$y1 - 0.085}] [expr {$y3 + 0.085}]
            dict lappend reach $from,$net $x2
            dict lappend reach $to,$net $x2
        } else {
            bridge $x1 $y1 $x3 $y3
            dict lappend reach $from,$net $x1
            dict lappend reach $to,$net $x3
        }
    }
}

# phase tracks
dict for {key xs} $reach {
    lassign [split $key ,] part net
    set yt [ytrack $part $net]
    hop $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# analog bars, with a contact down to each li
dict for {net xs} $joins {
    set yb [dict get $bars $net]
    set xs [lsort -real $xs]
    foreach xc $xs { mcon $xc $yb }
    r m1 [expr {[lindex $xs 0] - 0.145}] [expr {$yb - 0.115}] [expr {[lindex $xs end] + 0.145}] [expr {$yb + 0.115}]
    dict set label $net [list [expr {[lindex $xs 0] + 0.26}] $yb]
}

# RESET chain, RB1 back to its second gate at level 1 and RESET in at level 2
set g [pc $gx(Rn,1) 0.15 [lv 1]]
mcon $cx(Rn,0) [lv 1]
hop [lv 1] $cx(Rn,0) $g
set g [pc $gx(Rn,0) 0.15 [lv 2]]
mcon $cx(Rn,1) [lv 2]
hop [lv 2] $cx(Rn,1) $g
r m1 [expr {$cx(Rn,1) - 0.115}] [expr {[lv 2] - 0.2}] [expr {$cx(Rn,1) + 0.115}] [expr {[lv 2] + 0.2}]
set xreset $cx(Rn,1)

# RESETBAR chain, A1 and A3 at level 1, A2 at 3, RESETBAR at 2 on to the NAND
set g [pc $gx(A12n,1) 0.15 [lv 1]]
mcon $cx(A12n,0) [lv 1]
hop [lv 1] $cx(A12n,0) $g
strap $cx(A12n,0) $yn $yp
strap $cx(A12n,2) $yn $yp
set g [pc $gx(A34n,0) 0.15 [lv 3]]
mcon $cx(A12n,2) [lv 3]
hop [lv 3] $cx(A12n,2) $g
set g [pc $gx(A34n,1) 0.15 [lv 1]]
mcon $cx(A34n,0) [lv 1]
hop [lv 1] $cx(A34n,0) $g
set g [pc $gx(A12n,0) 0.15 [lv 2]]
set h [pc $gx(NANDn,1) 0.15 [lv 2]]
hop [lv 2] $g $h
mcon $xresetbar [lv 2]
r m1 [expr {$xresetbar - 0.115}] [expr {[lv 2] - 0.2}] [expr {$xresetbar + 0.115}] [expr {[lv 2] + 0.2}]

# NAND, C2 from its NMOS drain over to its PMOS drain at level 4 and on to the inverter, RB2 in at level 3 from
# its inverter, whose RESET comes in at level 4
strap $cx(NANDn,2) $yn [expr {[lv 4] + 0.2}]
strap $cx(NANDn,1) [expr {[lv 4] - 0.2}] $yp
r m1 [expr {$cx(NANDn,1) - 0.115}] [expr {[lv 4] - 0.115}] [expr {$cx(NANDn,2) + 0.115}] [expr {[lv 4] + 0.115}]
set g [pc $gx(Cn,0) 0.15 [lv 4]]
mcon $cx(NANDn,2) [lv 4]
hop [lv 4] $cx(NANDn,2) $g
strap $cx(RB2n,1) $yn $yp
set g [pc $gx(NANDn,0) 0.15 [lv 3]]
mcon $cx(RB2n,1) [lv 3]
hop [lv 3] $cx(RB2n,1) $g
set g [pc $gx(RB2n,0) 0.15 [lv 4]]
mcon $xnandreset [lv 4]
hop [lv 4] $xnandreset $g
via1 $xnandreset [lv 4]

# RESET over the VDD rail in m3 from its port to the NAND's inverter. The NAND has an inverter of its own, so that
# RB1 carries RST1's group alone and moves with R1. RESET rather than RESETBAR crosses the switches, because what
# it couples into PIX and AIN comes and goes while ISO is open.
via1 $cx(Rn,1) [lv 2]
r m2 [expr {$cx(Rn,1) - 0.2}] [expr {[lv 2] - 0.2}] [expr {$cx(Rn,1) + 0.2}] [expr {$yvdd + 0.2}]
r m2 [expr {$xnandreset - 0.2}] [expr {[lv 4] - 0.2}] [expr {$xnandreset + 0.2}] [expr {$yvdd + 0.2}]
foreach xv [list $cx(Rn,1) $xnandreset] {
    r via2 [expr {$xv - 0.14}] [expr {$yvdd - 0.14}] [expr {$xv + 0.14}] [expr {$yvdd + 0.14}]
}
r m3 [expr {$cx(Rn,1) - 0.2}] [expr {$yvdd - 0.2}] [expr {$xnandreset + 0.2}] [expr {$yvdd + 0.2}]

# rails, the NMOS tap under the whole row and the PMOS tap in both wells, joined in m1
set x0 0.0
set x1 $xright
set y [expr {$yvdd - 0.235}]
r psd $x0 0 $x1 0.47
r psc [expr {$x0 + 0.15}] 0.15 [expr {$x1 - 0.15}] 0.32
r li [expr {$x0 + 0.07}] 0.07 [expr {$x1 - 0.07}] 0.40
r mcon [expr {$x0 + 0.15}] 0.15 [expr {$x1 - 0.15}] 0.32
r m1 [expr {$x0 + 0.07}] 0.05 [expr {$x1 - 0.07}] 0.44
foreach {xa xz} [list $x0 [expr {$xwell - 0.18}] [expr {$xb0 - 0.3}] [expr {$xb1 + 0.3}]] {
    r nsd $xa $y $xz [expr {$y + 0.47}]
    r nsc [expr {$xa + 0.15}] [expr {$y + 0.15}] [expr {$xz - 0.15}] [expr {$y + 0.32}]
    r li [expr {$xa + 0.07}] [expr {$y + 0.07}] [expr {$xz - 0.07}] [expr {$y + 0.40}]
    r mcon [expr {$xa + 0.15}] [expr {$y + 0.15}] [expr {$xz - 0.15}] [expr {$y + 0.32}]
}
r m1 [expr {$x0 + 0.07}] [expr {$y + 0.06}] [expr {$xb1 + 0.23}] [expr {$y + 0.45}]
r nwell [expr {$x0 - 0.18}] [expr {$yp - 2.18}] $xwell [expr {$y + 0.65}]
r nwell [expr {$xb0 - 0.48}] [expr {$yn - 0.3}] [expr {$xb1 + 0.48}] [expr {$y + 0.65}]

# ports
set i 0
foreach net {PIX AIN AOUT GSUM GOUT GMID RESET RESETBAR VDD VSS} {
    switch $net {
        RESET { set xp $xreset; set yl [lv 2]; set layer metal1 }
        RESETBAR { set xp $xresetbar; set yl [expr {[lv 2] + 0.14}]; set layer metal1 }
        VDD { set xp [expr {$x0 + 0.3}]; set yl $yvdd; set layer metal1 }
        VSS { set xp [expr {$x0 + 0.3}]; set yl $yvss; set layer metal1 }
        default { lassign [dict get $label $net] xp yl; set layer metal1 }
    }
    box values [f [expr {$xp - 0.05}]] [f [expr {$yl - 0.05}]] [f [expr {$xp + 0.05}]] [f [expr {$yl + 0.05}]]
    label $net c $layer
    port make [incr i]
}

select top cell
save $cellname
gds write $cellname
quit -noprompt
