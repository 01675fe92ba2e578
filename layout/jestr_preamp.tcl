set cellname jestr_preamp
cellname rename (UNNAMED) $cellname

set pins {}
set verticals {}

source [file join [file dirname [info script]] draw.tcl]

proc ring {layer x1 y1 x2 y2 w} {
    r $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    r $layer $x1 [expr {$y2 - $w}] $x2 $y2
    r $layer $x1 $y1 [expr {$x1 + $w}] $y2
    r $layer [expr {$x2 - $w}] $y1 $x2 $y2
}

# MIM unit: capm w x l at (x, y), m3 bottom plate 0.2 around, m4 top plate over the contact
proc mim {x y w l} {
    r mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    r mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    r m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $w - 0.195}] [expr {$y + $l - 0.195}]
    r m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $w + 0.2}] [expr {$y + $l + 0.2}]
}

proc via3at {x y} {
    r m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# transistor row, left to right; all diffusions start at y = 0
set x 0.0
set gap 2.6

# a free column in the row where one net's m3 link joins its two tracks
set slots {}
proc slot {net} {
    global x slots
    dict set slots $net [expr {$x + 0.5}]
    set x [expr {$x + 2.0}]
}

# bias mirrors and the pmos diodes they feed
place n 1 8 1 NBM IBIAS VSS VSS
place n 40 1 4 IBIAS IBIAS NBM VSS
place n 0.42 11.2 1 PN IBIAS VSS VSS
place n 12 1 1 VPC IBIAS PN VSS
place p 0.42 12 1 VPC VPC VDD VDD
place n 0.5 10 1 PM IBIAS VSS VSS
place n 16 1 1 VP1 IBIAS PM VSS
place p 8 4 1 VP1 VP1 VDD VDD

# follower source, then the pmos follower in its own well (body at Y)
place p 28 4 2 Y VP1 VDD VDD
place p 80 0.5 8 VSS X Y Y
slot Y

# nmos follower in an isolated p-well (body at AOUT): deep n-well under a VDD n-well ring
set x [expr {$x + 2.0}]
set x3 [expr {$x + 3.2}]
set right [mos n $x3 0 40 0.5 4 VDD Y AOUT AOUT]
set hx1 [expr {$x3 - 1.3}]
set hy1 -1.0
set hx2 [expr {$right + 1.0}]
set hy2 11.0
set dx1 [expr {$hx1 - 1.1}]
set dy1 [expr {$hy1 - 1.1}]
set dx2 [expr {$hx2 + 1.1}]
set dy2 [expr {$hy2 + 1.1}]
r dnwell $dx1 $dy1 $dx2 $dy2
ring nwell [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}] 1.6
tap n [expr {$hx1 - 1.1}] 0 [expr {$hx1 - 0.6}] 10.0
r li [expr {$hx1 - 0.95}] 0.07 [expr {$hx1 - 0.75}] 9.93
r mcon [expr {$hx1 - 0.95}] 0.15 [expr {$hx1 - 0.78}] 9.85
r m1 [expr {$hx1 - 0.98}] -1.3 [expr {$hx1 - 0.75}] 9.91
stack [expr {$hx1 - 0.865}] -1.3
pin VDD down [expr {$hx1 - 0.865}] -1.3
set x [expr {$dx2 + 0.5 + $gap}]
slot AOUT

# output sink, input sink, input cascode
place n 112 1 8 AOUT IBIAS ON VSS
place n 2.8 8 1 ON IBIAS VSS VSS
place n 2.5 8 1 XN IBIAS VSS VSS
set xrz $x
place n 100 1 8 X IBIAS XN VSS
slot X
slot XP
place p 40 1 4 X VPC XP VDD

# input device in a guard ring: n-tap ring in its well, p-tap ring outside
set x [expr {$x + 1.0}]
set xm1 $x
set right [mos p $xm1 0 60 0.5 6 XP AIN VDD VDD 0]
set gx1 [expr {$xm1 - 1.5}]
set gy1 -1.25
set gx2 [expr {$right + 0.5}]
set gy2 10.95
ring nsd $gx1 $gy1 $gx2 $gy2 0.47
ring nsc [expr {$gx1 + 0.15}] [expr {$gy1 + 0.15}] [expr {$gx2 - 0.15}] [expr {$gy2 - 0.15}] 0.17
ring li [expr {$gx1 + 0.07}] [expr {$gy1 + 0.07}] [expr {$gx2 - 0.07}] [expr {$gy2 - 0.07}] 0.33
r nsd [expr {$right - 0.47}] 0 $gx2 10.0
r nwell [expr {$gx1 - 0.25}] [expr {$gy1 - 0.25}] [expr {$gx2 + 0.25}] [expr {$gy2 + 0.25}]
set px1 [expr {$gx1 - 1.2}]
set py1 [expr {$gy1 - 1.2}]
set px2 [expr {$gx2 + 1.2}]
set py2 [expr {$gy2 + 1.2}]
ring psd $px1 $py1 $px2 $py2 0.47
ring psc [expr {$px1 + 0.15}] [expr {$py1 + 0.15}] [expr {$px2 - 0.15}] [expr {$py2 - 0.15}] 0.17
ring li [expr {$px1 + 0.07}] [expr {$py1 + 0.07}] [expr {$px2 - 0.07}] [expr {$py2 - 0.07}] 0.33
r mcon [expr {$px1 + 0.15}] [expr {$py1 + 0.15}] [expr {$px1 + 0.32}] [expr {$py1 + 1.2}]
r m1 [expr {$px1 + 0.12}] [expr {$py1 + 0.09}] [expr {$px1 + 0.35}] [expr {$py1 + 1.26}]
r m1 [expr {$px1 + 0.035}] [expr {$py1 + 0.09}] [expr {$px1 + 0.435}] [expr {$py1 + 0.49}]
stack [expr {$px1 + 0.235}] [expr {$py1 + 0.29}]
pin VSS down [expr {$px1 + 0.235}] [expr {$py1 + 0.29}]
set x [expr {$px2 + $gap}]

# range inverters
place n 0.42 0.15 1 RQB RANGE_Q VSS VSS
place p 0.84 0.15 1 RQB RANGE_Q VDD VDD
place n 0.42 0.15 1 RQ RQB VSS VSS
place p 0.84 0.15 1 RQ RQB VDD VDD

# T-switches, one group per coarse unit, in the order of their units' columns in the Cf1 array above. The devices on
# a unit's plate F1..F3 sit together under an m3 strap over their sources, and one drop takes the plate from the
# strap to its own track, nearest the row in the upper channel, where nothing else runs. CFB and AIN go to the lower
# channel. The devices sit at the closest pitch that the m3 drops allow.
set xsw $x
set xa [expr {$xsw + 10.9}]
set pitchx 12.4
set riserx [dict create VSS [expr {$xa - 2.0}] CFB [expr {$xa - 3.6}] F2 [expr {$xa - 5.2}] \
    F3 [expr {$xa + 5 * $pitchx + 0.5}] F1 [expr {$xa + 5 * $pitchx + 2.1}]]
set x [expr {$x + 11.0}]
set gap 1.3
foreach k {2 1 3} {
    place n 0.5 0.5 1 CFB RQB CFB VSS
    place p 0.5 0.5 1 CFB RQ CFB VDD
    set xf1 [expr {$x + 0.145}]
    place n 1 0.5 1 CFB RQ F$k VSS 1 0 1
    place p 1 0.5 1 CFB RQB F$k VDD 1 0 1
    place n 0.5 0.5 1 F$k RQB F$k VSS 1 0 1
    place p 0.5 0.5 1 F$k RQ F$k VDD 1 0 1
    place n 0.5 0.5 1 F$k RQ F$k VSS 1 0 1
    place p 0.5 0.5 1 F$k RQB F$k VDD 1 0 1
    place n 1 0.5 1 AIN RQB F$k VSS 1 0 1
    set xf2 [expr {$x + 0.145}]
    place p 1 0.5 1 AIN RQ F$k VDD 1 0 1
    r m3 [expr {$xf1 - 0.2}] 1.0 [expr {$xf2 + 0.2}] 1.9
    pin F$k up [expr {min(max([dict get $riserx F$k], $xf1), $xf2)}] 1.45
    place n 0.5 0.5 1 AIN RQ AIN VSS
    place p 0.5 0.5 1 AIN RQB AIN VDD
}
set gap 2.6

# passives above the row: RZ, CX, then the Cf1 array over the T-switches
set ytop 0.0
foreach p $pins {
    if {[lindex $p 1] eq "up" && [lindex $p 3] > $ytop} { set ytop [lindex $p 3] }
}
set ytop [expr {$ytop + 1.5}]
set nets {}
foreach p $pins { lappend nets [lindex $p 0] }
set toptracks [lsort -unique $nets]
set ypass [expr {$ytop + 0.8 * ([llength $toptracks] + 8) + 3.0}]

# RZ from the kit's generator, in its own cell centred on its origin
set xr [expr {$xrz + 1.0}]
set yr [expr {$ypass + 27.0}]
load jestr_preamp_rz
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {w 0.35 l 48 guard 1}]
load $cellname
getcell jestr_preamp_rz child 0 0 parent [f $xr] [f $yr]
r m1 [expr {$xr - 0.2}] [expr {$yr - 25.6}] [expr {$xr + 0.2}] [expr {$yr - 24.4}]
stack $xr [expr {$yr - 25.0}]
pin X top $xr [expr {$yr - 25.0}]
r m1 [expr {$xr - 0.2}] [expr {$yr + 24.4}] [expr {$xr + 0.2}] [expr {$yr + 25.6}]
stack $xr [expr {$yr + 25.0}]
r m3 [expr {$xr - 0.2}] [expr {$yr + 24.8}] [expr {$xr + 2.2}] [expr {$yr + 25.2}]
pin XZ top [expr {$xr + 2.0}] [expr {$yr + 25.0}]
r mcon [expr {$xr + 0.655}] [expr {$yr - 19.835}] [expr {$xr + 0.825}] [expr {$yr - 19.665}]
stack [expr {$xr + 0.74}] [expr {$yr - 19.75}]
pin VSS top [expr {$xr + 0.74}] [expr {$yr - 19.75}]

set xc [expr {$xr + 5.0}]
set yc [expr {$ypass + 2.5}]
mim $xc $yc 30 30
pin VSS top [expr {$xc + 5.0}] [expr {$yc - 0.2}]
r m4 [expr {$xc + 19.75}] [expr {$yc - 2.25}] [expr {$xc + 20.25}] [expr {$yc + 1.0}]
via3at [expr {$xc + 20.0}] [expr {$yc - 2.0}]
pin XZ top [expr {$xc + 20.0}] [expr {$yc - 2.0}]

# Cf1 array, 5 x 5 on one pitch: CF0 in the centre, the coarse units around it with their centroid on CF0's,
# dummies (both plates at VSS) on every other place. A 6.5 um lane under each row holds its tracks.
set ya $ypass
set finesize 8.8
set coarsesize 10.34
set pitchy 17.5
set risernets {VSS CFB F1 F2 F3}
set units {{2 2} {CF0 CFB} {2 3} {CF1 F1} {1 1} {CF2 F2} {3 2} {CF3 F3}}
set riserkey {}
for {set row 0} {$row < 5} {incr row} {
    set yl [expr {$ya + $row * $pitchy}]
    set yu [expr {$yl + 6.5}]

    # lane: VSS for the dummies, a free track, then the nets of this row
    set lane {VSS -}
    foreach {key unit} $units {
        if {[lindex $key 1] == $row} { lappend lane [lindex $unit 1] }
    }
    set k 0
    foreach net $lane {
        if {$net eq "-"} { incr k; continue }
        set yt [expr {$yl + 1.5 + 0.8 * $k}]
        set xl [dict get $riserx $net]
        set xe [expr {$xa + 5 * $pitchx}]
        foreach {key unit} $units {
            if {[lindex $key 1] == $row && [lindex $unit 1] eq $net} {
                set xe [expr {$xa + [lindex $key 0] * $pitchx + 3.0}]
            }
        }
        r m2 [expr {min($xl, $xe) - 0.2}] [expr {$yt - 0.2}] [expr {max($xl, $xe) + 0.2}] [expr {$yt + 0.2}]
        via2at $xl $yt
        dict set riserkey $net $yt
        incr k
    }

    for {set col 0} {$col < 5} {incr col} {
        set xu [expr {$xa + $col * $pitchx}]
        set key [list $col $row]
        if {[dict exists $units $key]} {
            set net [lindex [dict get $units $key] 1]
            set size [expr {$net eq "CFB" ? $finesize : $coarsesize}]
            set off [expr {(10.5 - $size) / 2}]
            mim [expr {$xu + $off}] [expr {$yu + $off}] $size $size
            set yt [expr {$yl + 1.5 + 0.8 * [lsearch $lane $net]}]
            r m3 [expr {$xu + 2.8}] [expr {$yt - 0.2}] [expr {$xu + 3.2}] [expr {$yu + $off}]
            via2at [expr {$xu + 3.0}] $yt
        } else {
            mim $xu $yu 10.5 10.5
            set yt [expr {$yl + 1.5}]
            r m3 [expr {$xu + 2.75}] [expr {$yt - 0.2}] [expr {$xu + 3.25}] $yu
            via2at [expr {$xu + 3.0}] $yt
            r m4 [expr {$xu + 2.75}] [expr {$yu - 1.25}] [expr {$xu + 3.25}] [expr {$yu + 0.5}]
            via3at [expr {$xu + 3.0}] [expr {$yu - 1.0}]
        }
    }
}

# risers at the array's edges, down to the channels: F1 and F3 at the right, nearer their groups
foreach net $risernets {
    set xl [dict get $riserx $net]
    r m3 [expr {$xl - 0.2}] [expr {$ya + 1.3}] [expr {$xl + 0.2}] [expr {[dict get $riserkey $net] + 0.2}]
    pin $net [expr {$net eq "CFB" ? "through" : "top"}] $xl [expr {$ya + 1.5}]
}
# AIN joins the top plates directly: CF0 to CF3 and CF1 across the gap and the lane beside it, CF2 to CF0 up the
# column gap between them, and CF2 down the gap at its left and along the bottom lane to its riser.
set yrow1 [expr {$ya + $pitchy + 6.5}]
set yrow2 [expr {$ya + 2 * $pitchy + 6.5}]
set yrow3 [expr {$ya + 3 * $pitchy + 6.5}]
set xcol1 [expr {$xa + $pitchx}]
set xcol2 [expr {$xa + 2 * $pitchx}]
set xcol3 [expr {$xa + 3 * $pitchx}]
r m4 [expr {$xcol2 + 5.0}] [expr {$yrow2 + 5.0}] [expr {$xcol3 + 5.5}] [expr {$yrow2 + 5.5}]
r m4 [expr {$xcol2 + 5.0}] [expr {$yrow2 + 5.0}] [expr {$xcol2 + 5.5}] [expr {$yrow3 + 5.5}]
set xgap [expr {$xcol2 - 0.95}]
r m4 [expr {$xcol1 + 5.0}] [expr {$yrow1 + 5.0}] [expr {$xgap + 0.25}] [expr {$yrow1 + 5.5}]
r m4 [expr {$xgap - 0.25}] [expr {$yrow1 + 5.0}] [expr {$xgap + 0.25}] [expr {$yrow2 + 5.5}]
r m4 [expr {$xgap - 0.25}] [expr {$yrow2 + 5.0}] [expr {$xcol2 + 5.5}] [expr {$yrow2 + 5.5}]
set xgap [expr {$xcol1 - 0.95}]
set xain [expr {$xa - 6.8}]
r m4 [expr {$xgap - 0.25}] [expr {$yrow1 + 5.0}] [expr {$xcol1 + 5.5}] [expr {$yrow1 + 5.5}]
r m4 [expr {$xgap - 0.25}] [expr {$ya + 0.7}] [expr {$xgap + 0.25}] [expr {$yrow1 + 5.5}]
r m4 [expr {$xain - 0.25}] [expr {$ya + 0.7}] [expr {$xgap + 0.25}] [expr {$ya + 1.3}]
via3at $xain [expr {$ya + 1.0}]
pin AIN through $xain [expr {$ya + 1.0}]

# channels: one m2 track per net above the row (toward the passives) and one below, m3 drops to them,
# and an m3 link at the left for a net that has tracks in both
set up {}
set down {}
foreach p $pins {
    lassign $p net dir
    if {$dir eq "down" || $dir eq "through"} { lappend down $net } else { lappend up $net }
}

# AIN, CFB and AOUT lie side by side between two VSS shields. CFB is tied to AOUT, and AIN's coupling to CFB only adds
# to Cf1, while coupling to VSS would hold charge that each reset loses. The plates F1..F3 follow AIN on fine and CFB on
# coarse, so they take the nearest tracks of the upper channel and neighbour only each other.
proc order {nets} {
    set out {}
    foreach net {F1 F2 F3} {
        if {[lsearch $nets $net] >= 0} { lappend out $net }
    }
    foreach net {S AIN CFB AOUT S} {
        if {$net eq "S"} {
            if {[lindex $out end] ne "S"} { lappend out S }
        } elseif {[lsearch $nets $net] >= 0} {
            lappend out $net
        }
    }
    foreach net [lsort -unique $nets] {
        if {[lsearch {AIN CFB F1 F2 F3 AOUT VSS} $net] < 0} { lappend out $net }
    }
    lappend out VSS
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
    if {$net ne "S" && [lsearch $up $net] >= 0 && [lsearch $down $net] >= 0} {
        set yt [expr {$ytop + 0.8 * [lsearch $up $net]}]
        set yb [expr {$ybot - 0.8 * [lsearch $down $net]}]
        if {[dict exists $slots $net]} {
            set xl [dict get $slots $net]
        } else {
            set xl $xlink
            set xlink [expr {$xlink - 0.8}]
        }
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
    if {$dir eq "down" || $dir eq "through"} {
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
# a shield ends 1 um past the last of the tracks that it guards
proc shieldend {channel nets} {
    global xmin xmax
    set xe [dict get $xmin VSS]
    foreach net {AIN CFB AOUT} {
        if {[lsearch $nets $net] >= 0} { set xe [expr {max($xe, [dict get $xmax $channel$net] + 1.0)}] }
    }
    return $xe
}
set xs [dict get $xmin VSS]
set k 0
set xend [shieldend t $up]
foreach net $up {
    set yt [expr {$ytop + 0.8 * $k}]
    if {$net eq "S"} {
        r m2 [expr {$xs - 0.2}] [expr {$yt - 0.2}] [expr {$xend + 0.2}] [expr {$yt + 0.2}]
        via2at $xs $yt
    } else {
        r m2 [expr {[dict get $xmin t$net] - 0.2}] [expr {$yt - 0.2}] [expr {[dict get $xmax t$net] + 0.2}] [expr {$yt + 0.2}]
    }
    incr k
}
set k 0
set xend [shieldend b $down]
foreach net $down {
    set yb [expr {$ybot - 0.8 * $k}]
    if {$net eq "S"} {
        r m2 [expr {$xs - 0.2}] [expr {$yb - 0.2}] [expr {$xend + 0.2}] [expr {$yb + 0.2}]
        via2at $xs $yb
    } else {
        r m2 [expr {[dict get $xmin b$net] - 0.2}] [expr {$yb - 0.2}] [expr {[dict get $xmax b$net] + 0.2}] [expr {$yb + 0.2}]
    }
    incr k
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
set order {AIN AOUT CFB RANGE_Q IBIAS VDD VSS}
set i 0
foreach net $order {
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
