# bf_clk: kit cells in two abutted rows, the clock path below and the PD logic flipped above
# run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/bf_clk.tcl

# ---- rows (um): row 0 from y = 0 (VSS below, VDDD above), row 1 flipped onto the same VDDD rail
set H  2.72   ;# kit row height
set W  34.04  ;# both rows, taps within 15 um of every device (LU.2)
set row0 {tapvpwrvgnd_1 0 clkbuf_2 0.46 and2_1 2.30 dlclkp_1 4.60 clkbuf_4 11.04
          tapvpwrvgnd_1 13.80 clkbuf_16 14.26 tapvpwrvgnd_1 23.46 clkbuf_16 23.92 fill_1 33.12
          tapvpwrvgnd_1 33.58}
set row1 {tapvpwrvgnd_1 0 dfrtn_1 0.46 nand2_1 9.66 dfrtn_1 11.04 tapvpwrvgnd_1 20.24
          dfrtn_1 20.70 and3_1 29.90 inv_1 32.20 tapvpwrvgnd_1 33.58}

proc c {v d} { return [expr {$v + $d}] }
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a point of a cell's own (lx, ly) in this cell: row 1 is upside down
proc at {x0 row lx ly} {
    global H
    if {$row} { return [list [c $x0 $lx] [expr {2 * $H - $ly}]] }
    return [list [c $x0 $lx] $ly]
}
# contact stack on a kit cell's li1 pin, up to metal1, 2 or 3
proc stack {xy top} {
    lassign $xy x y
    rect viali  [c $x -0.085] [c $y -0.085] [c $x 0.085] [c $y 0.085]
    rect metal1 [c $x -0.13] [c $y -0.16] [c $x 0.13] [c $y 0.16]
    if {$top >= 2} { via1 $x $y }
    if {$top >= 3} { via2 $x $y }
}
# via1 with metal1 and metal2 pads; via2 with metal2 and metal3 pads (0.085 enclosure along y)
proc via1 {x y} {
    rect metal1 [c $x -0.13] [c $y -0.16] [c $x 0.13] [c $y 0.16]
    rect metal2 [c $x -0.13] [c $y -0.16] [c $x 0.13] [c $y 0.16]
    rect via1   [c $x -0.13] [c $y -0.13] [c $x 0.13] [c $y 0.13]
}
proc via2 {x y} {
    rect metal2 [c $x -0.14] [c $y -0.185] [c $x 0.14] [c $y 0.185]
    rect metal3 [c $x -0.2] [c $y -0.2] [c $x 0.2] [c $y 0.2]
    rect via2   [c $x -0.14] [c $y -0.14] [c $x 0.14] [c $y 0.14]
}

# start from an empty cell (this script writes bf_clk.mag here)
file delete -force bf_clk.mag
load bf_clk
snap internal

# ---- kit cells, named as the schematic's instances
set names0 {t00 x1 xc xg x2 t01 x3 t02 x4 f00 t03}
set names1 {t10 xs1 xn xs2 t11 xs3 xa xi t12}
foreach row {0 1} {
    set names [set names$row]
    foreach {cell x} [set row$row] name $names {
        if {$row} {
            getcell sky130_fd_sc_hd__$cell v child 0 ${H}um parent ${x}um ${H}um
        } else {
            getcell sky130_fd_sc_hd__$cell child 0 0 parent ${x}um 0
        }
        identify $name
        set X($name) $x
    }
}

# =====================================================================
# clock path (row 0)
# CLK: pin to x1.A
set p [at $X(x1) 0 0.605 1.035]
stack $p 2
rect metal2 0 [c [lindex $p 1] -0.15] [lindex $p 0] [c [lindex $p 1] 0.15]
# clk_r: x1.X to xc.A on metal1, over xc on metal2 to the gate's CLK (its metal1 pin)
set pr [at $X(x1) 0 1.555 1.19]
set pa [at $X(xc) 0 0.55 1.2]
set pk [at $X(xg) 0 0.2325 1.19]
stack $pr 2
stack $pa 1
rect metal1 [lindex $pr 0] 1.12 [lindex $pa 0] 1.26
rect metal2 [lindex $pr 0] 1.12 [lindex $pk 0] 1.26
via1 [lindex $pk 0] [lindex $pk 1]
# sclk: xc.X up on metal3 to the flops (below); sync_en into xc.B from above on metal1
set psc [at $X(xc) 0 2.09 1.8]
stack $psc 3
set pb [at $X(xc) 0 1.165 1.2]
stack $pb 1
set yB 2.1
rect metal1 [c [lindex $pb 0] -0.13] [lindex $pb 1] [c [lindex $pb 0] 0.13] $yB
via1 [lindex $pb 0] $yB
# clk_g: gate's GCLK to x2.A
set p1 [at $X(xg) 0 6.2625 1.0]
set p2 [at $X(x2) 0 0.6 1.04]
stack $p1 1
stack $p2 1
rect metal1 [lindex $p1 0] 0.95 [lindex $p2 0] 1.1
# CLK_E: x2.X to x3.A on metal1, to x4.A and the right edge on metal2
set p1 [at $X(x2) 0 2.4575 1.16]
set p2 [at $X(x3) 0 0.2425 1.045]
set p3 [at $X(x4) 0 0.2425 1.045]
stack $p1 1
stack $p2 2
stack $p3 2
rect metal1 [lindex $p1 0] 1.0 [lindex $p2 0] 1.2
rect metal2 [lindex $p2 0] 0.895 $W 1.195
# CLK_S: the outputs of x3 and x4 joined along their li1 strips, to the right edge
set yS 1.6075
foreach x0 [list $X(x3) $X(x4)] {
    for {set lx 2.45} {$lx < 8.9} {set lx [c $lx 0.5]} {
        set p [at $x0 0 $lx $yS]
        rect viali [c [lindex $p 0] -0.085] [c $yS -0.085] [c [lindex $p 0] 0.085] [c $yS 0.085]
    }
}
rect metal1 [c $X(x3) 2.3] [c $yS -0.115] [c $X(x4) 9.0] [c $yS 0.115]
set xS [c $X(x4) 8.83]
via1 $xS $yS
rect metal2 $xS [c $yS -0.15] $W [c $yS 0.15]

# =====================================================================
# PD synchroniser, bias delay, enable and PD_BIAS (row 1, upside down)
foreach s {xs1 xs2 xs3} {
    set CK($s) [at $X($s) 1 0.265 1.3]
    set D($s)  [at $X($s) 1 1.645 0.75]
    set Q($s)  [at $X($s) 1 9.005 1.12]
    stack $CK($s) 3
    stack $D($s) 2
    stack $Q($s) 2
    # RESET_B (metal1 pin) tied to the VDDD rail
    set r [at $X($s) 1 7.045 1.2]
    rect metal1 [lindex $r 0] [expr {$H + 0.1}] [c [lindex $r 0] 0.29] [lindex $r 1]
}
# xn: B from xs1.Q on metal1, A (PD_BIAS) and Y (sync_en) on metal2
set nB [at $X(xn) 1 0.2625 1.19]
set nA [at $X(xn) 1 1.1075 1.2]
set nY [at $X(xn) 1 0.65 1.9]
stack $nB 1
stack $nA 2
stack $nY 2
rect metal1 [lindex $Q(xs1) 0] 4.2 [lindex $nB 0] 4.38
set aA [at $X(xa) 1 0.36 0.83]
set aC [at $X(xa) 1 1.31 1.0]
set aX [at $X(xa) 1 2.13 1.25]
set iA [at $X(xi) 1 0.485 1.195]
set iY [at $X(xi) 1 0.885 0.75]
foreach p [list $aA $aC $aX $iA] { stack $p 2 }
stack $iY 3
# xa.B sits under the rail: a metal1 strip from its contact down to a via
set b [at $X(xa) 1 1.105 2.215]
lassign $b xb yb
rect viali [c $xb -0.085] [c $yb -0.085] [c $xb 0.085] [c $yb 0.085]
set aB [list $xb [expr {2 * $H - 1.5}]]
rect metal1 [c $xb -0.145] [c $yb -0.115] [c $xb 0.145] [c [lindex $aB 1] 0.16]
via1 $xb [lindex $aB 1]

# metal2 tracks (y)
set yPD 5.10   ;# PD and PD_BIAS, under the VSS rail
set yS2 3.30   ;# pd_s2 to xi.A and xa.B, over the VDDD rail
proc vline {xy y} {
    lassign $xy x y0
    rect metal2 [c $x -0.13] [expr {min($y0, $y) - 0.07}] [c $x 0.13] [expr {max($y0, $y) + 0.07}]
}
proc hline {x1 x2 y {h 0.07}} { rect metal2 [expr {min($x1, $x2) - 0.13}] [c $y -$h] [expr {max($x1, $x2) + 0.13}] [c $y $h] }
# PD: left edge to xs1.D and xa.C
rect metal2 0 [c $yPD -0.07] [c [lindex $aC 0] 0.13] [c $yPD 0.07]
vline $D(xs1) $yPD
vline $aC $yPD
# pd_s1, pd_s2: each Q up and over to the next D
foreach {s n} {xs1 xs2 xs2 xs3} {
    vline $Q($s) [lindex $D($n) 1]
    hline [lindex $Q($s) 0] [lindex $D($n) 0] [lindex $D($n) 1] 0.13
}
# pd_s2 down to its track, to xa.B and xi.A
vline $Q(xs2) $yS2
hline [lindex $Q(xs2) 0] [lindex $iA 0] $yS2 0.15
vline $aB $yS2
vline $iA $yS2
# pd_s3: xs3.Q to xa.A
hline [lindex $Q(xs3) 0] [lindex $aA 0] [lindex $aA 1] 0.16
# PD_BIAS: xa.X up to the right edge, and down on metal3 and along the rail to xn.A
vline $aX $yPD
rect metal2 [c [lindex $aX 0] -0.13] [c $yPD -0.07] $W [c $yPD 0.07]
via2 [lindex $aX 0] [lindex $aX 1]
set yP $H
rect metal3 [c [lindex $aX 0] -0.15] $yP [c [lindex $aX 0] 0.15] [lindex $aX 1]
rect metal3 [c [lindex $nA 0] -0.2] [c $yP -0.15] [c [lindex $aX 0] 0.15] [c $yP 0.15]
via2 [lindex $nA 0] $yP
vline $nA $yP
# sync_en: xn.Y down to a track over row 0, along it to xc.B
set yN 2.2
vline $nY $yN
hline [lindex $nY 0] [lindex $pb 0] $yN
vline [list [lindex $pb 0] $yB] $yN

# metal3: sclk up from xc.X and along row 1 to the three flops' CLK_N
set yR [lindex $CK(xs1) 1]
rect metal3 [c [lindex $psc 0] -0.15] [lindex $psc 1] [c [lindex $psc 0] 0.15] $yR
rect metal3 [c [lindex $CK(xs1) 0] -0.2] [c $yR -0.15] [c [lindex $CK(xs3) 0] 0.2] [c $yR 0.15]
# metal3: en from xi.Y down into row 0 and along it to the gate's GATE
set pg [at $X(xg) 0 2.085 0.7]
stack $pg 3
set yE 2.0
rect metal3 [c [lindex $iY 0] -0.15] $yE [c [lindex $iY 0] 0.15] [lindex $iY 1]
rect metal3 [c [lindex $pg 0] -0.15] [c $yE -0.15] [c [lindex $iY 0] 0.15] [c $yE 0.15]
rect metal3 [c [lindex $pg 0] -0.15] [lindex $pg 1] [c [lindex $pg 0] 0.15] $yE

# =====================================================================
# VSS: both rails joined by a metal3 strap at the right edge
set xV [c $W -0.2]
rect metal3 [c $xV -0.2] -0.28 $W [expr {2 * $H + 0.28}]
foreach y [list -0.08 [expr {2 * $H + 0.08}]] { via1 $xV $y; via2 $xV $y }

# ---- ports
proc pin {name layer x1 y1 x2 y2 idx} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $idx
}
pin VDDD    metal1 0 [c $H -0.2] 0.4 [c $H 0.2] 1
pin VSS     metal3 [c $xV -0.2] 2.0 $W 3.0 2
pin CLK     metal2 0 0.885 0.3 1.185 3
pin CLK_S   metal2 [c $W -0.3] [c $yS -0.15] $W [c $yS 0.15] 4
pin CLK_E   metal2 [c $W -0.3] 0.895 $W 1.195 5
pin PD      metal2 0 [c $yPD -0.07] 0.3 [c $yPD 0.07] 6
pin PD_BIAS metal2 [c $W -0.3] [c $yPD -0.07] $W [c $yPD 0.07] 7

select top cell
property FIXED_BBOX "0 0 [expr {round($W * 200)}] [expr {round(2 * $H * 200)}]"
save bf_clk
quit -noprompt
