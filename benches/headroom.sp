binflash headroom: stack margins of bf_pre at its decision point, slices at T1, T16 and T31
* Three preamplifiers on the real ladder (ends through 10 ohm), each at its decision point:
* INN = its tap, INP = the same tap through 50 ohm (VIN = T_k), each loaded by a bf_latch
* (clock low through 50 ohm). Bias from bf_bias.
* For every transistor of bf_pre (the stack M7, M3/M4, M1/M2, M5/M6; the shifters' followers
* and sinks; the diode loads) the margin is
*   |Vds| - |Vdsat|        when |Vgs| > |Vth| (strong or moderate inversion)
*   |Vds| - 4kT/q          when |Vgs| < |Vth| (weak inversion; T of the corner)
* and the rule (the architecture, section The slice) is margin >= 50 mV everywhere.
* Prints min_margin_mv (least over the three slices and every device), the least per
* slice, a_cm_v (the T16 slice's (v(A) + v(AB))/2) and a_cm at T1 and T31, and the fold
* sources' drain voltage drop from VDD. With --samples it runs with mismatch (fixed seeds).
* Device values are read by name (@m.<slice>.x<dev>...): on a drawn cell this needs
* signoff's --schematic.

* ---- supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
* temperature of the corner, for 4kT/q
btemp tdeg 0 v=temper

* ---- reference and ladder
vrefp rp 0 1.54
vrefn rn 0 0.90
rrp rp vrefp 10
rrn rn vrefn 10
.include $ROOT/top/bf_ladder.spice
xlad vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vss bf_ladder

* ---- three slices at their decision points
xb vdd vss vbn vbp vbs bf_bias
rin1 t1 in1 50
rin16 t16 in16 50
rin31 t31 in31 50
xs1 vdd vss in1 t1 op1 on1 vbn vbp vbs bf_pre
xs16 vdd vss in16 t16 op16 on16 vbn vbp vbs bf_pre
xs31 vdd vss in31 t31 op31 on31 vbn vbp vbs bf_pre
vclk clks 0 0
rclk clks clk 50
xl1 vdd vddd vss op1 on1 clk q1 bf_latch
xl16 vdd vddd vss op16 on16 clk q16 bf_latch
xl31 vdd vddd vss op31 on31 clk q31 bf_latch

.control
set num_threads=1
shell date +%s.%N | dd of=runtime_t0.txt status=none
op
let kt4 = 4*1.380649e-23*(v(tdeg) + 273.15)/1.602177e-19
let gmin = 1e3
let nok = 0
foreach s xs1 xs16 xs31
  let smin = 1e3
  set worst = none
  foreach d m7 m3 m4 mf5 ms5 ms5n mf6 ms6 ms6n md1 md2
    let vds = abs(@m.{$s}.x{$d}.msky130_fd_pr__nfet_01v8[vds])
    let vdsat = abs(@m.{$s}.x{$d}.msky130_fd_pr__nfet_01v8[vdsat])
    let vov = abs(@m.{$s}.x{$d}.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.{$s}.x{$d}.msky130_fd_pr__nfet_01v8[vth])
    if vov > 0
      let m = vds - vdsat
    else
      let m = vds - kt4
    end
    if m < smin
      let smin = m
      set worst = $d
    end
    let nok = nok + 1
  end
  foreach d m1 m2 m5 m6
    let vds = abs(@m.{$s}.x{$d}.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.{$s}.x{$d}.msky130_fd_pr__pfet_01v8[vdsat])
    let vov = abs(@m.{$s}.x{$d}.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.{$s}.x{$d}.msky130_fd_pr__pfet_01v8[vth])
    if vov > 0
      let m = vds - vdsat
    else
      let m = vds - kt4
    end
    if m < smin
      let smin = m
      set worst = $d
    end
    let nok = nok + 1
  end
  let smv = smin*1e3
  let acm = (v({$s}.a) + v({$s}.ab))/2
  let fold = v(vdd) - v({$s}.a)
  echo "headroom $s: least margin $&smv mV at $worst; a_cm $&acm V; VDD - A $&fold V"
  echo "margin_{$s}_mv = $&smv"
  echo "a_cm_{$s}_v = $&acm"
  if smin < gmin
    let gmin = smin
  end
end
if nok = 45
  let gmv = gmin*1e3
  let acm16 = (v(xs16.a) + v(xs16.ab))/2
  echo "min_margin_mv = $&gmv"
  echo "a_cm_v = $&acm16"
else
  echo "headroom: only $&nok of 45 device margins read; no figure"
end
shell date +%s.%N | cat - runtime_t0.txt | paste -sd- | bc | xargs printf runtime:\\\\040%.1f\\\\040s\\\\n
.endc
.end
