# jestr_switches: NMOS row below, PMOS row above, one device per column. Every net runs on metal2 tracks in the
# channel below the NMOS row (NMOS drains and sources), between the rows (gates) and above the PMOS row (PMOS
# drains and sources); a metal3 riser joins a net's tracks in different channels.

# Magic would load an earlier run's cells and paint over them
file delete -force {*}[glob -nocomplain jestr_switches.mag sw_*.mag]

snap internal
set grid 200
proc u {x} { return [expr {int(round($x * $::grid))}] }

# name, type (n, p, ptap, ntap), W, L, drain, gate, source; columns from left to right
set devices {
    MNR1 n 0.42 0.15 RB1 RESET VSS
    MPR1 p 0.84 0.15 RB1 RESET VDD
    MNR2 n 0.42 0.15 R1 RB1 VSS
    MPR2 p 0.84 0.15 R1 RB1 VDD
    TAPN1 ptap 0 0 VSS - -
    TAPP1 ntap 0 0 VDD - -
    MNA1 n 0.42 0.15 A1 RESETBAR VSS
    MPA1 p 0.84 0.15 A1 RESETBAR VDD
    MNI1 n 0.42 0.15 ISO_N A1 VSS
    MNI2 n 0.84 0.15 ISO_N C2 IX
    MNI3 n 0.84 0.15 IX RB1 VSS
    MPI1 p 1.68 0.15 PY A1 VDD
    MPI2 p 1.68 0.15 ISO_N C2 PY
    MPI3 p 1.68 0.15 ISO_N RB1 PY
    MNIP n 0.42 0.15 ISO_P ISO_N VSS
    MPIP p 0.84 0.15 ISO_P ISO_N VDD
    TAPN2 ptap 0 0 VSS - -
    TAPP2 ntap 0 0 VDD - -
    MNN1 n 0.42 0.15 C2B RESET VSS
    MNN2 n 0.84 0.15 C2B C2 NX
    MNN3 n 0.84 0.15 NX A1 VSS
    MPN1 p 1.68 0.15 PX RESET VDD
    MPN2 p 1.68 0.15 C2B C2 PX
    MPN3 p 1.68 0.15 C2B A1 PX
    MNC n 0.84 0.15 C2 C2B VSS
    MPC p 1.68 0.15 C2 C2B VDD
    MND1 n 0.42 0.15 C2BD C2 VSS
    MPD1 p 0.84 0.15 C2BD C2 VDD
    MND2 n 0.42 0.15 C2D C2BD VSS
    MPD2 p 0.84 0.15 C2D C2BD VDD
    TAPN3 ptap 0 0 VSS - -
    TAPP3 ntap 0 0 VDD - -
    MDNISOA n 0.42 0.15 PIX ISO_P PIX
    MDPISOA p 0.84 0.15 PIX ISO_N PIX
    MNISO n 0.84 0.15 PIX ISO_N AIN
    MPISO p 1.68 0.15 AIN ISO_P PIX
    MDNISOB n 0.42 0.15 AIN ISO_P AIN
    MDPISOB p 0.84 0.15 AIN ISO_N AIN
    MLK n 0.42 2 AIN VSS VSS
    MDNRST1A n 0.5 0.15 AIN RB1 AIN
    MDPRST1A p 1 0.15 AIN R1 AIN
    MNRST1 n 1 0.15 AIN R1 AOUT
    MPRST1 p 2 0.15 AOUT RB1 AIN
    MDNRST1B n 0.5 0.15 AOUT RB1 AOUT
    MDPRST1B p 1 0.15 AOUT R1 AOUT
    TAPN4 ptap 0 0 VSS - -
    TAPP4 ntap 0 0 VDD - -
    MDNRST2C n 1 0.15 GMID C2BD GMID
    MDPRST2C p 1 0.15 GMID C2D GMID
    MNRST2M n 2 0.15 GMID C2D GOUT
    MPRST2M p 2 0.15 GOUT C2BD GMID
    MDNRST2D n 1 0.15 GOUT C2BD GOUT
    MDPRST2D p 1 0.15 GOUT C2D GOUT
    TAPN6 ptap 0 0 VSS - -
    TAPP6 ntap 0 0 VDD - -
    MDNRST2A n 5 0.15 GSUM C2B GSUM
    MDPRST2A p 2 0.15 GSUM C2 GSUM
    MNRST2A n 5 0.15 GSUM C2 GOUT
    MPRST2A p 2 0.15 GOUT C2B GSUM
    MNRST2B n 5 0.15 GOUT C2 GSUM
    MPRST2B p 2 0.15 GSUM C2B GOUT
    MDNRST2B n 5 0.15 GOUT C2B GOUT
    MDPRST2B p 2 0.15 GOUT C2 GOUT
    TAPN5 ptap 0 0 VSS - -
    TAPP5 ntap 0 0 VDD - -
}
set ports {PIX AIN AOUT GSUM GOUT GMID RESET RESETBAR VDD VSS}

# rectangles of one layer in a saved cell, in internal units
proc rects {cell layer} {
    set f [open $cell.mag]
    set in 0
    set out {}
    while {[gets $f line] >= 0} {
        if {[string match "<< * >>" $line]} {
            set in [expr {$line eq "<< $layer >>"}]
        } elseif {$in && [lindex $line 0] eq "rect"} {
            lappend out [lrange $line 1 4]
        }
    }
    close $f
    return $out
}

proc bounds {cell} {
    set b {1e9 1e9 -1e9 -1e9}
    foreach layer {nwell ndiff pdiff poly locali metal1 nmos pmos} {
        foreach r [rects $cell $layer] {
            lassign $r x1 y1 x2 y2
            lassign $b a1 b1 a2 b2
            set b [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
        }
    }
    return $b
}

proc paintbox {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# devices, each drawn by the kit in its own cell: contacts up to metal1, gate contact towards the channel between the rows
foreach {name type w l d g s} $devices {
    if {[string match *tap $type]} continue
    set base [dict get {n nfet_01v8 p pfet_01v8} $type]
    set pmos [string match p* $type]
    load sw_$name
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${base}_defaults] \
        [dict create w $w l $l nf 1 guard 0 topc [expr {!$pmos}] botc $pmos full_metal 1 viasrc 100 viadrn 100 viagate 100]]
    sky130::sky130_fd_pr__${base}_draw $p
    save sw_$name
    set contacts [lsort -real -index 0 [rects sw_$name viali]]
    if {[llength $contacts] != 3} { error "$name: expected three contacts, found [llength $contacts]" }
    set cell($name) [list [bounds sw_$name] {*}$contacts]
}

# tap columns are drawn in the top cell
set tapbox [list [u -0.3] [u -0.5] [u 0.3] [u 0.5]]

load jestr_switches
box values 0 0 0 0
set gap [u 0.6]
set pitch [u 1.2]
set edge [u 0.6]

# columns and row heights
set x $gap
set nbottom [u -1.2]
set pheight [u 1.6]
foreach {name type w l d g s} $devices {
    if {[string match *tap $type]} {
        lassign $tapbox bx1 by1 bx2 by2
    } else {
        lassign [lindex $cell($name) 0] bx1 by1 bx2 by2
    }
    set xorigin($name) [expr {$x - $bx1}]
    set x [expr {$x + $bx2 - $bx1 + $gap}]
    if {$type in {n ptap}} {
        set nbottom [expr {min($nbottom, $by1 - $by2)}]
    } else {
        set pheight [expr {max($pheight, $by2 - $by1)}]
    }
}
set xend $x

# terminals: net, channel (s below the NMOS row, m between the rows, n above the PMOS row), stub x1 x2, stub end y
set terms {}
proc stub {net channel x1 x2 y} { lappend ::terms [list $net $channel $x1 $x2 $y] }

# first pass: nets per channel
set nets(s) {}
set nets(m) {}
set nets(n) {}
foreach {name type w l d g s} $devices {
    set pmos [expr {$type in {p ntap}}]
    set sd [expr {$pmos ? "n" : "s"}]
    foreach net [list $d $s] { if {$net ne "-" && $net ni $nets($sd)} { lappend nets($sd) $net } }
    if {$g ne "-" && $g ni $nets(m)} { lappend nets(m) $g }
}

# GSUM takes the track next to the rows with the supply beside it: short stubs, and no switching net or GOUT
# runs next to it
foreach {ch supply} {s VSS n VDD} {
    set rest [lsearch -all -inline -not -regexp $nets($ch) "^($supply|GSUM)\$"]
    set nets($ch) [concat [list GSUM $supply] $rest]
}

# channel m: tracks from the NMOS row's top up; PMOS row above it
set ym0 $edge
foreach net $nets(m) { set track(m,$net) [expr {$ym0 + [lsearch $nets(m) $net] * $pitch}] }
set pbottom [expr {$ym0 + [llength $nets(m)] * $pitch + $edge}]
set ptop [expr {$pbottom + $pheight}]
set ys0 [expr {$nbottom - $edge}]
foreach net $nets(s) { set track(s,$net) [expr {$ys0 - [lsearch $nets(s) $net] * $pitch}] }
set yn0 [expr {$ptop + $edge}]
foreach net $nets(n) { set track(n,$net) [expr {$yn0 + [lsearch $nets(n) $net] * $pitch}] }

# place devices and taps; stubs from each contact to its track
foreach {name type w l d g s} $devices {
    set x0 $xorigin($name)
    set pmos [expr {$type in {p ntap}}]
    if {[string match *tap $type]} {
        lassign $tapbox bx1 by1 bx2 by2
        set y0 [expr {$pmos ? $pbottom + [u 0.3] - $by1 : -[u 0.2] - $by2}]
        set diff [expr {$pmos ? "nsd" : "psd"}]
        set cont [expr {$pmos ? "nsc" : "psc"}]
        paintbox $diff [expr {$x0 + $bx1}] [expr {$y0 + $by1}] [expr {$x0 + $bx2}] [expr {$y0 + $by2}]
        paintbox $cont [expr {$x0 - 17}] [expr {$y0 - 60}] [expr {$x0 + 17}] [expr {$y0 + 60}]
        paintbox locali [expr {$x0 - 17}] [expr {$y0 - 76}] [expr {$x0 + 17}] [expr {$y0 + 76}]
        paintbox viali [expr {$x0 - 17}] [expr {$y0 - 60}] [expr {$x0 + 17}] [expr {$y0 + 60}]
        paintbox metal1 [expr {$x0 - 23}] [expr {$y0 - 72}] [expr {$x0 + 23}] [expr {$y0 + 72}]
        if {$pmos} {
            stub $d n [expr {$x0 - 23}] [expr {$x0 + 23}] [expr {$y0 + 72}]
        } else {
            stub $d s [expr {$x0 - 23}] [expr {$x0 + 23}] [expr {$y0 - 72}]
        }
        continue
    }
    lassign $cell($name) b left gate right
    lassign $b bx1 by1 bx2 by2
    set y0 [expr {$pmos ? $pbottom - $by1 : -$by2}]
    box values $x0 $y0 $x0 $y0
    getcell sw_$name child 0 0 parent $x0 $y0
    lassign $gate gx1 gy1 gx2 gy2
    set gx [expr {$x0 + ($gx1 + $gx2) / 2}]
    stub $g m [expr {$gx - 23}] [expr {$gx + 23}] [expr {$y0 + ($pmos ? $gy1 : $gy2)}]
    foreach c [list $left $right] net [list $d $s] {
        lassign $c cx1 cy1 cx2 cy2
        stub $net [expr {$pmos ? "n" : "s"}] [expr {$x0 + $cx1 - 6}] [expr {$x0 + $cx2 + 6}] [expr {$y0 + ($pmos ? $cy2 : $cy1)}]
    }
}

# one nwell over the PMOS row
paintbox nwell 0 $pbottom $xend $ptop

# risers: the analog nets' beside their own devices, so that their tracks stay short and clear of the gate
# drivers; the drivers' nets to the left of the rows, where their devices are. GSUM and GMID rise over a tap
# column, since a riser over a device runs along its gate stub and couples to one phase only.
set local {PIX MDNISOA AIN MLK AOUT MDNRST1B GMID TAPN4 GSUM TAPN6 GOUT MNRST2B}
set xl [expr {-[u 1.0]}]
foreach net [lsort -unique [concat $nets(s) $nets(m) $nets(n)]] {
    set in {}
    foreach ch {s m n} { if {$net in $nets($ch)} { lappend in $ch } }
    if {[llength $in] < 2} continue
    if {[dict exists $local $net]} {
        set device [dict get $local $net]
        if {[string match TAP* $device]} {
            set riser($net) $xorigin($device)
        } else {
            lassign [lindex $cell($device) 0] bx1 by1 bx2 by2
            set riser($net) [expr {$xorigin($device) + ($bx1 + $bx2) / 2}]
        }
    } else {
        set riser($net) $xl
        set xl [expr {$xl - [u 0.9]}]
    }
}

# stubs on metal1; two contacts of one device on one track are joined, so no gap under the spacing rule is left
foreach t $terms {
    lassign $t net ch x1 x2 y
    set yt $track($ch,$net)
    set xc [expr {($x1 + $x2) / 2}]
    paintbox metal1 $x1 [expr {min($y, $yt)}] $x2 [expr {max($y, $yt)}]
    paintbox metal1 [expr {$xc - 32}] [expr {$yt - 32}] [expr {$xc + 32}] [expr {$yt + 32}]
    lappend reach($ch,$net) $xc
}
foreach key [array names reach] {
    set xs [lsort -integer $reach($key)]
    lassign [split $key ,] ch net
    set yt $track($ch,$net)
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set a [lindex $xs [expr {$i - 1}]]
        set b [lindex $xs $i]
        if {$b - $a < 64 + 28} { paintbox metal1 [expr {$a - 32}] [expr {$yt - 32}] [expr {$b + 32}] [expr {$yt + 32}] }
    }
}

# via1 last, since metal1 painted over a via takes its place
foreach key [array names reach] {
    lassign [split $key ,] ch net
    set yt $track($ch,$net)
    foreach xc $reach($key) {
        paintbox metal2 [expr {$xc - 32}] [expr {$yt - 30}] [expr {$xc + 32}] [expr {$yt + 30}]
        paintbox via1 [expr {$xc - 26}] [expr {$yt - 26}] [expr {$xc + 26}] [expr {$yt + 26}]
    }
}

# tracks, risers and via2
foreach key [array names reach] {
    lassign [split $key ,] ch net
    set xs $reach($key)
    if {[info exists riser($net)]} { lappend xs $riser($net) }
    set yt $track($ch,$net)
    paintbox metal2 [expr {[tcl::mathfunc::min {*}$xs] - 32}] [expr {$yt - 30}] [expr {[tcl::mathfunc::max {*}$xs] + 32}] [expr {$yt + 30}]
    if {[info exists riser($net)]} {
        set xc $riser($net)
        paintbox metal2 [expr {$xc - 38}] [expr {$yt - 30}] [expr {$xc + 38}] [expr {$yt + 30}]
        paintbox via2 [expr {$xc - 28}] [expr {$yt - 28}] [expr {$xc + 28}] [expr {$yt + 28}]
        paintbox metal3 [expr {$xc - 40}] [expr {$yt - 40}] [expr {$xc + 40}] [expr {$yt + 40}]
        lappend span($net) $yt
    }
}
foreach net [array names span] {
    set xc $riser($net)
    paintbox metal3 [expr {$xc - 40}] [expr {[tcl::mathfunc::min {*}$span($net)] - 40}] [expr {$xc + 40}] [expr {[tcl::mathfunc::max {*}$span($net)] + 40}]
}

# port labels on each port's first track, at its left end
set index 0
foreach net $ports {
    incr index
    foreach ch {m s n} {
        if {[info exists reach($ch,$net)]} {
            set xl [expr {[tcl::mathfunc::min {*}$reach($ch,$net)] - 32}]
            set yt $track($ch,$net)
            box values $xl [expr {$yt - 30}] [expr {$xl + 60}] [expr {$yt + 30}]
            label $net c metal2
            port make $index
            break
        }
    }
}

save jestr_switches
gds write jestr_switches
quit -noprompt
