# bf_latch: nfet-input StrongARM and an SR latch of two kit nand2_1, mirror-symmetric about y = 15
# run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/bf_latch.tcl

# ---- sizes (um), as in the schematic
set Win  24.0  ;# M1/M2 W (input pair)
set nfin 4     ;# M1/M2 fingers (even: half below the axis, half above)
set Lin  0.2   ;# M1/M2 L
set WT   6.0   ;# MT W (clocked tail), nf = 2
set LT   0.15
set WX   2.0   ;# M3/M4 W (nfet cross pair)
set WP   2.0   ;# M5/M6 W (pfet cross pair)
set LX   0.15  ;# M3-M6 L
set WR   0.5   ;# MR1-MR4 W (reset switches)
set LR   0.15

# ---- drawing rules (um)
set sdh  0.29  ;# source/drain strip height between gates
set gap  0.70  ;# between diffusion blocks (a TAIL line runs in the middle one)

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a shape and its mirror image about y = 15
proc mrect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {30.0 - $y2}] $x2 [expr {30.0 - $y1}]
}
proc c {v d} { return [expr {$v + $d}] }
# contacts, centred at (x, y); m = 1 draws the mirror image too
proc v1 {x y {m 1}} {
    set f [expr {$m ? "mrect" : "rect"}]
    $f metal1 [c $x -0.16] [c $y -0.16] [c $x 0.16] [c $y 0.16]
    $f metal2 [c $x -0.16] [c $y -0.16] [c $x 0.16] [c $y 0.16]
    $f via1   [c $x -0.13] [c $y -0.13] [c $x 0.13] [c $y 0.13]
}
proc v2 {x y {m 1}} {
    set f [expr {$m ? "mrect" : "rect"}]
    $f metal2 [c $x -0.2] [c $y -0.2] [c $x 0.2] [c $y 0.2]
    $f metal3 [c $x -0.2] [c $y -0.2] [c $x 0.2] [c $y 0.2]
    $f via2   [c $x -0.14] [c $y -0.14] [c $x 0.14] [c $y 0.14]
}
proc mc {x y {m 1}} {
    set f [expr {$m ? "mrect" : "rect"}]
    $f viali  [c $x -0.085] [c $y -0.085] [c $x 0.085] [c $y 0.085]
    $f metal1 [c $x -0.16] [c $y -0.16] [c $x 0.16] [c $y 0.16]
}
# poly contact pad on a gate end
proc pc {x y {m 1}} {
    set f [expr {$m ? "mrect" : "rect"}]
    $f poly     [c $x -0.165] [c $y -0.165] [c $x 0.165] [c $y 0.165]
    $f polycont [c $x -0.085] [c $y -0.085] [c $x 0.085] [c $y 0.085]
    $f locali   [c $x -0.165] [c $y -0.085] [c $x 0.165] [c $y 0.085]
    mc $x $y $m
}
# source/drain contact strip across a diffusion x1..x2, centred at y
proc sd {ct x1 x2 y {m 1}} {
    set f [expr {$m ? "mrect" : "rect"}]
    $f $ct    [c $x1 0.06] [c $y -0.085] [c $x2 -0.06] [c $y 0.085]
    $f locali [c $x1 -0.02] [c $y -0.085] [c $x2 0.02] [c $y 0.085]
    $f viali  [c $x1 0.06] [c $y -0.085] [c $x2 -0.06] [c $y 0.085]
    $f metal1 $x1 [c $y -0.115] $x2 [c $y 0.115]
}
# a diffusion column x1..x2 from y0 upward: strips and gates alternate, gates given
# by their lengths; returns the centre y of every element
proc column {dt ct x1 x2 y0 gates {m 1}} {
    global sdh
    set f [expr {$m ? "mrect" : "rect"}]
    set ys {}
    set y $y0
    lappend ys [c $y [expr {$sdh / 2}]]
    set y [c $y $sdh]
    foreach L $gates {
        lappend ys [c $y [expr {$L / 2}]]
        $f poly [c $x1 -0.13] $y [c $x2 0.13] [c $y $L]
        set y [c $y $L]
        lappend ys [c $y [expr {$sdh / 2}]]
        set y [c $y $sdh]
    }
    $f $dt $x1 $y0 $x2 $y
    for {set i 0} {$i < [llength $ys]} {incr i 2} {
        sd $ct $x1 $x2 [lindex $ys $i] $m
    }
    return $ys
}

# start from an empty cell (this script writes bf_latch.mag here)
file delete -force bf_latch.mag
load bf_latch
snap internal

# =====================================================================
# input pair: one column across the axis of nfin blocks [DN gA TAIL gB DP]
# (gA = M1 on INP, gB = M2 on INN), interdigitated A B A B, dummies at both ends
set wf [expr {$Win / $nfin}]
set x1 2.2
set x2 [expr {$x1 + $wf}]
set t1 [c $x2 2.4]   ;# tail MT
set xVS [c $t1 1.5]  ;# VSS strap near the tail
set bh [expr {3 * $sdh + 2 * $Lin}]
set nb2 [expr {$nfin / 2}]
set ybot [expr {15.0 - $gap / 2 - $nb2 * $bh - ($nb2 - 1) * $gap}]
set xA 1.65   ;# INP gate contacts
set xB 0.95   ;# INN gate contacts
set xDN [expr {$x1 + $wf / 4}]   ;# DN, TAIL, DP lines (met2) over the column
set xTL [expr {($x1 + $x2) / 2}]
set xDP [expr {$x2 - $wf / 4}]
set xdm [c $x2 0.55]               ;# dummy gate contacts
set yDNs {}
set yDPs {}
set yTLs {}
for {set b 0} {$b < $nfin} {incr b} {
    set y0 [expr {$ybot + $b * ($bh + $gap)}]
    set ys [column ndiff ndiffc $x1 $x2 $y0 [list $Lin $Lin] 0]
    lassign $ys yd ya yt yb yp
    lappend yDNs $yd
    lappend yTLs $yt
    lappend yDPs $yp
    # gate ends, equal length: gA contacted on the INP line, gB on the INN line
    set hl [expr {$Lin / 2}]
    rect poly [c $xB -0.165] [c $ya -$hl] $x1 [c $ya $hl]
    pc $xA $ya 0
    rect poly [c $xB -0.165] [c $yb -$hl] $x1 [c $yb $hl]
    pc $xB $yb 0
    # strips to their lines
    v1 $xDN $yd 0
    v1 $xDP $yp 0
    v1 $xTL $yt 0
}
set yDN [expr {max(18.6, [lindex [lsort -real $yDPs] end] + 0.5)}]  ;# DN track (DP: mirror)
# dummies (all terminals on VSS)
set yd0 [expr {$ybot - 0.4 - 2 * $sdh - $Lin}]
set ys [column ndiff ndiffc $x1 $x2 $yd0 [list $Lin] 1]
lassign $ys s1 g1 s2
mrect poly $x2 [c $g1 [expr {-$Lin / 2}]] $xdm [c $g1 [expr {$Lin / 2}]]
pc $xdm $g1
mrect metal1 $x2 [c $s1 -0.115] [c $xdm 0.16] [c $s2 0.115]
set yVd [c $s1 0]
mrect metal1 $x2 [c $yVd -0.15] $xVS [c $yVd 0.15]
# INP / INN lines and edge stubs
rect metal1 [c $xA -0.15] [c [lindex [lsort -real $yDNs] 0] 0.1] [c $xA 0.15] [expr {max(17.16, [lindex [lsort -real $yDNs] end] + 0.4)}]
rect metal1 [c $xB -0.15] [expr {min(12.84, [lindex [lsort -real $yDPs] 0] - 0.4)}] [c $xB 0.15] [c [lindex [lsort -real $yDPs] end] -0.1]
rect metal2 0 16.7 [c $xA 0.16] 17.3
v1 $xA 17.0 0
rect metal2 0 12.7 [c $xB 0.16] 13.3
v1 $xB 13.0 0
# DN / DP / TAIL lines
rect metal2 [c $xDN -0.15] [lindex [lsort -real $yDNs] 0] [c $xDN 0.15] $yDN
rect metal2 [c $xDP -0.15] [expr {30.0 - $yDN}] [c $xDP 0.15] [lindex [lsort -real $yDPs] end]
rect metal2 [c $xTL -0.15] [lindex [lsort -real $yTLs] 0] [c $xTL 0.15] [lindex [lsort -real $yTLs] end]
v1 $xTL 15.0 0

# =====================================================================
# tail MT on the axis: [VSS gCLK TAIL gCLK VSS]
set t2 [expr {$t1 + $WT / 2}]
set yt0 [expr {15.0 - 1.5 * $sdh - $LT}]
set ys [column ndiff ndiffc $t1 $t2 $yt0 [list $LT $LT] 0]
lassign $ys ts0 tg0 tsm tg1 ts1
rect metal1 [c $xTL -0.16] [c $tsm -0.115] $t1 [c $tsm 0.115]
set xck [c $t2 0.55]
rect poly [c $t2 0.13] [c $tg0 [expr {-$LT / 2}]] [c $xck 0.165] [c $tg1 [expr {$LT / 2}]]
pc $xck 15.0 0
v1 $xck 15.0 0
v1 $xVS $ts1 1
v2 $xVS $ts1 1
v1 $xVS $yVd 1
v2 $xVS $yVd 1

# =====================================================================
# cross pairs: M3 (nfet) and M5 (pfet) share the gate OP above the axis; M4/M6 mirror
set n1 [expr {$t2 + 1.4}]
set n2 [c $n1 $WX]
set p1 [c $n2 1.8]
set p2 [c $p1 $WP]
set r1 [c $p2 0.8]
set r2 [c $r1 $WR]
set yON 16.3   ;# ON track (OP: mirror)
set y0 [expr {$yON - $sdh / 2}]
set ys [column ndiff ndiffc $n1 $n2 $y0 [list $LX]]
lassign $ys yo yg ys3
column pdiff pdiffc $p1 $p2 $y0 [list $LX]
mrect poly $n2 [c $yg [expr {-$LX / 2}]] $p1 [c $yg [expr {$LX / 2}]]
# reset column: [ON gCLK VDD gCLK DN]
set ysr [column pdiff pdiffc $r1 $r2 $y0 [list $LR $LR]]
lassign $ysr q0 qg0 qv qg1 qdn
mrect nwell [c $p1 -0.4] [expr {30.0 - $qdn - 0.6}] [c $r2 0.4] [c $qdn 0.6]
# ON track: M3, M5, MR1 drains, XSR1.A
v1 [c $n1 1.0] $yON
v1 [c $p1 1.0] $yON
v1 [c $r1 0.25] $yON
# DN: M3 source and MR3 drain to the DN track
mrect metal2 [c $xDN -0.15] [c $yDN -0.15] [c $r1 0.4] [c $yDN 0.15]
mrect metal1 [c $n1 1.45] $ys3 [c $n1 1.75] 17.2
v1 [c $n1 1.6] 17.2
mrect metal2 [c $n1 1.45] 17.2 [c $n1 1.75] $yDN
v1 [c $r1 0.25] $qdn
mrect metal2 [c $r1 0.1] $qdn [c $r1 0.4] $yDN
# gate links across the axis: M3/M5 gate (top) to OP, M4/M6 gate (bottom) to ON
set xg1 [c $n2 0.35]
set xg2 [c $n2 0.95]
pc $xg1 $yg 0
pc $xg2 [expr {30.0 - $yg}] 0
rect metal1 [c $xg1 -0.15] [expr {30.0 - $yON}] [c $xg1 0.15] $yg
rect metal1 [c $xg2 -0.15] [expr {30.0 - $yg}] [c $xg2 0.15] $yON
v1 $xg1 [expr {30.0 - $yON}] 0
v1 $xg2 $yON 0
# VDD: M5 and MR sources, a line above them, the ntap on the axis
set yV 17.6
mrect metal1 [c $p1 0.6] $ys3 [c $p1 0.9] $yV
mrect metal1 $p2 [c $qv -0.115] $r1 [c $qv 0.115]
mrect metal1 [c $p1 0.6] [c $yV -0.15] [c $r1 -0.25] [c $yV 0.15]
rect nsubdiff $p1 14.75 $r2 15.25
rect nsubdiffcont [c $p1 0.12] 14.915 [c $r2 -0.12] 15.085
rect locali $p1 14.915 $r2 15.085
rect viali [c $p1 0.12] 14.915 [c $r2 -0.12] 15.085
rect metal1 $p1 14.85 $r2 15.15
rect metal1 [c $r1 -0.55] [expr {30.0 - $yV}] [c $r1 -0.25] $yV
set xVD [c $p1 1.0]   ;# VDD strap
v1 $xVD $yV
v2 $xVD $yV
# CLK: tail gates along the axis, reset gates beside their column
set xCK [c $r2 1.5]   ;# CLK bus
set xrc [c $r2 0.55]
set yrc [c $qv 0.16]
mrect poly [c $r2 0.13] [c $qg0 [expr {-$LR / 2}]] [c $xrc 0.165] [c $qg1 [expr {$LR / 2}]]
pc $xrc $yrc
v1 $xrc $yrc
mrect metal2 $xrc [c $yrc -0.15] $xCK [c $yrc 0.15]
v2 $xCK $yrc
rect metal2 $xck 14.85 $xCK 15.15
v2 $xCK 15.0 0

# =====================================================================
# SR latch: XSR1 (ON, QB -> Q) above the axis, XSR2 (OP, Q -> QB) its mirror image,
# sharing VGND on the axis; a kit tap cell beside each. XSR1 is flipped left-right so
# that its A input (ON) faces the StrongARM.
set xn [c $xCK 1.4]
set W  [c $xn 6.0]    ;# cell width
set xe [c $xn 1.38]
box ${xn}um 15um ${xn}um 15um
getcell sky130_fd_sc_hd__nand2_1 h child 1.38um 0 parent ${xn}um 15um
identify XSR1
getcell sky130_fd_sc_hd__nand2_1 180 child 1.38um 0 parent ${xn}um 15um
identify XSR2
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent ${xe}um 15um
identify XTAP1
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 v child 0 0 parent ${xe}um 15um
identify XTAP2
set yA 16.19   ;# input pins (li), 13.81 below the axis
set xA2 [c $xn 0.235]
set xY  [c $xn 0.695]
set xBn [c $xn 1.155]
# A inputs from ON / OP
mc $xA2 $yA
v1 $xA2 $yA
mrect metal2 [c $n1 0.5] [c $yON -0.15] [c $xA2 0.16] [c $yON 0.15]
# Q: XSR1.Y up, met2 round the B column, down to XSR2.B
set xQ [c $xn 1.65]
mc $xY $yA 0
rect metal1 [c $xY -0.075] $yA [c $xY 0.075] 17.1
v1 $xY 17.1 0
rect metal2 [c $xY -0.15] 16.95 [c $xQ 0.15] 17.25
rect metal2 [c $xQ -0.15] 13.25 [c $xQ 0.15] 20.3
rect metal2 [c $xBn -0.15] 13.25 [c $xQ 0.15] 13.55
v1 $xBn 13.4 0
mc $xBn [expr {30.0 - $yA}] 0
rect metal1 [c $xBn -0.16] 13.4 [c $xBn 0.16] [expr {30.0 - $yA}]
# QB: XSR2.Y down, met3 up through the B column, to XSR1.B
mc $xY [expr {30.0 - $yA}] 0
rect metal1 [c $xY -0.075] 12.85 [c $xY 0.075] [expr {30.0 - $yA}]
v1 $xY 12.85 0
rect metal2 [c $xY -0.16] 12.65 [c $xBn 0.2] 13.05
v2 $xBn 12.85 0
rect metal3 [c $xBn -0.2] 12.85 [c $xBn 0.2] 16.6
v2 $xBn 16.6 0
v1 $xBn 16.6 0
mc $xBn $yA 0
rect metal1 [c $xBn -0.16] $yA [c $xBn 0.16] 16.6
# Q out to the right edge
rect metal2 [c $xQ -0.15] 19.7 $W 20.3
# supplies of the SR latch
set xDD [c $xn 2.8]   ;# VDDD bus
set xVS2 [c $xn 4.3]  ;# VSS strap
mrect metal1 [c $xe 0.46] 17.48 [c $xDD 0.4] 17.96
v1 $xDD 17.72
v2 $xDD 17.72
rect metal1 [c $xe 0.46] 14.76 [c $xVS2 0.4] 15.24
v1 $xVS2 15.0 0
v2 $xVS2 15.0 0

# =====================================================================
# rails, straps, buses
rect metal1 0 0.5 $W 2.0
rect metal1 0 28.0 $W 29.5
rect psubdiff 0.6 1.0 [c $W -0.6] 1.5
rect psubdiffcont 0.7 1.165 [c $W -0.7] 1.335
rect locali 0.6 1.165 [c $W -0.6] 1.335
rect viali 0.7 1.165 [c $W -0.7] 1.335
foreach {x net} [list $xVS VSS $xVS2 VSS $xVD VDD $xCK CLK $xDD VDDD] {
    rect metal3 [c $x -0.4] 0 [c $x 0.4] 30.0
}
foreach x [list $xVS $xVS2] { v1 $x 1.25 0; v2 $x 1.25 0 }
# substrate taps within 15 um of every nfet (LU.2), tied to the VSS straps
mrect psubdiff 0.6 2.9 [c $W -0.6] 3.4
mrect psubdiffcont 0.7 3.065 [c $W -0.7] 3.235
mrect locali 0.6 3.065 [c $W -0.6] 3.235
mrect viali 0.7 3.065 [c $W -0.7] 3.235
mrect metal1 0.6 3.0 [c $W -0.6] 3.3
foreach x [list $xVS $xVS2] { v1 $x 3.15; v2 $x 3.15 }
v1 $xVD 28.75 0
v2 $xVD 28.75 0

# ---- ports
proc pin {name layer x1 y1 x2 y2 idx} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $idx
}
pin VDD  metal3 [c $xVD -0.4] 22.0 [c $xVD 0.4] 23.0 1
pin VDDD metal3 [c $xDD -0.4] 22.0 [c $xDD 0.4] 23.0 2
pin VSS  metal3 [c $xVS2 -0.4] 22.0 [c $xVS2 0.4] 23.0 3
pin INP  metal2 0 16.7 0.5 17.3 4
pin INN  metal2 0 12.7 0.5 13.3 5
pin CLK  metal3 [c $xCK -0.4] 22.0 [c $xCK 0.4] 23.0 6
pin Q    metal2 [c $W -0.5] 19.7 $W 20.3 7

select top cell
property FIXED_BBOX "0 0 [expr {int($W * 200)}] 6000"
save bf_latch
quit -noprompt
