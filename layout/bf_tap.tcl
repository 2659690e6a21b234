# bf_tap: ladder unit R_u (six res_high_po_5p73 in parallel) and its 0.8 pF MIM on HI
# run from build/layout: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/bf_tap.tcl

# ---- sizes (um)
set W      42.5  ;# cell width
set H      30.0  ;# slice pitch
set rn     6     ;# parallel segments: 34 um of poly width, heads 15 % of R_u
set rl     5.6   ;# segment length: R_u 65 ohm at tt
set cw     20.0  ;# MIM 20 x 20 um = 0.8 pF
set xa     21.5  ;# resistor array centre
set xc     12.0  ;# LO/HI stubs (ladder chain)
set xs     0.5   ;# VSS strap (met3)

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# draw a kit device into a scratch cell, then flatten it in place at (x, y)
proc place {dev params x y} {
    load scratch_$dev
    sky130::${dev}_draw $params
    load bf_tap
    box ${x}um ${y}um ${x}um ${y}um
    getcell scratch_$dev child 0 0 parent ${x}um ${y}um
    identify inst_$dev
    flatten -doinplace inst_$dev
}

# start from an empty cell (this script writes bf_tap.mag here)
file delete -force bf_tap.mag
load bf_tap
snap internal

# ---- resistor array with its guard ring (VSS), under the MIM; heads at y = 15 -+ 2.72..4.82
set p [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
dict set p l $rl
dict set p nx $rn
dict set p viagl 100
place sky130_fd_pr__res_high_po_5p73 $p $xa 15.0
# head bars: LO below, HI above
set hx [expr {($rn * 6.21 - 0.48) / 2.0}]  ;# kit pitch 5.73 + 0.48
rect metal1 [expr {$xa - $hx}] [expr {15.0 - 4.82}] [expr {$xa + $hx}] [expr {15.0 - 2.775}]
rect metal1 [expr {$xa - $hx}] [expr {15.0 + 2.775}] [expr {$xa + $hx}] [expr {15.0 + 4.82}]

# ---- MIM, bottom plate (met3) joined to the VSS strap at its left edge
set c [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set c w $cw
dict set c l $cw
set xm [expr {$xs + 1.0 + 10.93}]
place sky130_fd_pr__cap_mim_m3_1 $c $xm 15.0

# ---- VSS: met3 strap, met1 rail, ring to rail
rect metal3 $xs 0 [expr {$xs + 1.0}] $H
rect metal1 0 0.5 $W 2.0
rect via2   [expr {$xs + 0.1}] 0.7 [expr {$xs + 0.9}] 1.8
rect via1   [expr {$xs + 0.1}] 0.7 [expr {$xs + 0.9}] 1.8
rect metal2 $xs 0.5 [expr {$xs + 1.0}] 2.0
set xr [expr {$xa - 19.04}]
rect metal1 [expr {$xr - 0.03}] 1.0 [expr {$xr + 0.37}] 10.0

# ---- LO: head bar to the bottom edge
rect metal2 [expr {$xc - 0.5}] 0 [expr {$xc + 0.5}] [expr {15.0 - 2.775}]
rect via1   [expr {$xc - 0.4}] [expr {15.0 - 4.7}] [expr {$xc + 0.4}] [expr {15.0 - 2.9}]

# ---- HI: head bar to the top edge, to the right edge (bf_pre's INN), to the MIM top plate
rect metal2 [expr {$xc - 0.5}] [expr {15.0 + 2.775}] [expr {$xc + 0.5}] $H
rect via1   [expr {$xc - 0.4}] [expr {15.0 + 2.9}] [expr {$xc + 0.4}] [expr {15.0 + 4.7}]
set xe [expr {$xa + $hx - 1.0}]
rect via1   [expr {$xe + 0.1}] [expr {15.0 + 2.9}] [expr {$xe + 0.9}] [expr {15.0 + 4.7}]
rect metal2 $xe [expr {15.0 + 2.775}] [expr {$W - 0.5}] [expr {15.0 + 4.82}]
rect metal2 [expr {$W - 1.5}] 14.7 [expr {$W - 0.5}] [expr {15.0 + 4.82}]
rect metal2 [expr {$W - 1.5}] 14.7 $W 15.3
rect metal4 [expr {$xc - 0.5}] 24.0 [expr {$xc + 0.5}] 28.4
rect via3   [expr {$xc - 0.4}] 27.0 [expr {$xc + 0.4}] 28.2
rect metal3 [expr {$xc - 0.5}] 26.6 [expr {$xc + 0.5}] 28.4
rect via2   [expr {$xc - 0.4}] 26.8 [expr {$xc + 0.4}] 27.6

# ---- ports
proc pin {name layer x1 y1 x2 y2 idx} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $idx
}
pin LO  metal2 [expr {$xc - 0.5}] 0 [expr {$xc + 0.5}] 0.5 1
pin HI  metal2 [expr {$xc - 0.5}] 29.5 [expr {$xc + 0.5}] $H 2
pin VSS metal3 $xs 14.0 [expr {$xs + 1.0}] 16.0 3

select top cell
property FIXED_BBOX "0 0 [expr {int($W * 200)}] [expr {int($H * 200)}]"
save bf_tap
quit -noprompt
