binflash reg_step: the FRC regulation loop of bf_pre, small differential and common-mode steps
* steps: VIN +2 mV at 5 ns (differential), both inputs +20 mV at 20 ns (common mode)
*   ad, acm: node A of the DUT, latch as load
*   i5d, i5c: cascode currents of the held copy xsc (outputs on 1 nF through 0 V meters)
*   overshoot and 1 % settling from the edge's 50 % point, y0 and y1 2 ns means
*   common mode against 10x the differential step's half change
* The latch's SR pair starts set (.ic): from a balanced operating point it resolved by
* itself inside the window at ss_cold.
.option reltol=1e-5 vntol=1e-9 abstol=1e-14

* ---- supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* ---- reference: ladder ends through 10 ohm each
vrefp rp 0 1.54
vrefn rn 0 0.90
rrp rp vrefp 10
rrn rn vrefn 10
.include $ROOT/top/bf_ladder.spice
xlad vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vss bf_ladder

* ---- inputs on T16: VIN +2 mV at 5 ns (differential step), both +20 mV at 20 ns
vin vins t16 pwl(0 0 5n 0 5.1n 0.002 20n 0.002 20.1n 0.022)
rin vins vin 50
vcm innx t16 pwl(0 0 20n 0 20.1n 0.02)
rinn innx inn 50
rin2 vins vin2 50
rinn2 innx inn2 50

* ---- bias, DUT at T16, latch as load
xb vdd vss vbn vbp vbs vss bf_bias
xdut vdd vss vin inn outp outn vbn vbp vbs bf_pre
vclk clks 0 0
rclk clks clk 50
xlat vdd vddd vss outp outn clk q bf_latch
.ic v(q)=0

* ---- current copy: outputs held by 1 nF through 0 V meters
xsc vdd vss vin2 inn2 op2 on2 vbn vbp vbs bf_pre
vmp op2 cp 0
chp cp vss 1n
vmn on2 cn 0
chn cn vss 1n

.save v(xdut.a) v(xdut.ab) v(outp) v(outn) v(vin) v(inn) v(t16) i(vmp) i(vmn) v(xsc.g5) v(xsc.g6)

.control
set num_threads=1
shell date +%s.%N | dd of=runtime_t0.txt status=none
tran 2p 30n
let ad = v(xdut.a) - v(xdut.ab)
let i5d = i(vmn) - i(vmp)
let acm = (v(xdut.a) + v(xdut.ab))/2
let i5c = (i(vmn) + i(vmp))/2
let vind = v(vin) - v(inn)
let worst_os = -1
let worst_ts = -1
let nok = 0
* --- differential mode: window 5..15 ns, input edge's 50% at 5.05 ns
foreach name ad i5d
  meas tran rs_y0 avg $name from=3n to=5n
  meas tran rs_y1 avg $name from=13n to=15n
  let dy = rs_y1 - rs_y0
  let yn = ($name - rs_y0)/dy
  meas tran rs_ymax max yn from=5n to=15n
  let e = abs(yn - 1) - 0.01
  meas tran rs_ts when e=0 cross=LAST from=5.05n to=15n
  if ( length(rs_ymax) > 0 & length(rs_ts) > 0 )
    let os = 100*(rs_ymax - 1)
    if os < 0
      let os = 0
    end
    let tsn = (rs_ts - 5.05e-9)*1e9
    echo "diff_$name: change $&dy, overshoot $&os %, settle $&tsn ns"
    echo "diff_{$name}_overshoot_pct = $&os"
    echo "diff_{$name}_settle_ns = $&tsn"
    let nok = nok + 1
    let scale_$name = abs(dy)*10/2
    if os > worst_os
      let worst_os = os
    end
    if tsn > worst_ts
      let worst_ts = tsn
    end
  end
end
* --- node ratio of the differential step
meas tran nr_a0 avg ad from=3n to=5n
meas tran nr_a1 avg ad from=13n to=15n
meas tran nr_v0 avg vind from=3n to=5n
meas tran nr_v1 avg vind from=13n to=15n
if ( length(nr_a1) > 0 & length(nr_v1) > 0 )
  let nratio = abs(nr_a1 - nr_a0)/abs(nr_v1 - nr_v0)
  echo "node_ratio = $&nratio"
  let nok = nok + 1
end
* --- shifter time constant: G5 - G6 of the held copy to 63 % of its step
let gd = v(xsc.g5) - v(xsc.g6)
meas tran sh_y0 avg gd from=3n to=5n
meas tran sh_y1 avg gd from=13n to=15n
let sh_ok = 0
if ( length(sh_y0) > 0 & length(sh_y1) > 0 )
  * a step under 1 % of the input's is no response to time
  let sh_ok = abs(sh_y1 - sh_y0) gt 20e-6
end
if sh_ok
  let gn = (gd - sh_y0)/(sh_y1 - sh_y0)
  meas tran sh_t63 when gn=0.63 rise=1 from=5n to=15n
  if length(sh_t63) > 0
    let tau = (sh_t63 - 5.05e-9)*1e9
    let dg = (sh_y1 - sh_y0)*1e3
    echo "shifter: G5 - G6 step $&dg mV, 63 % at $&tau ns after the edge"
    echo "shifter_tau_ns = $&tau"
  else
    echo "reg_step: G5 - G6 never reached 63 % of its step; no shifter_tau_ns"
  end
else
  echo "reg_step: G5 - G6 not measured; no shifter_tau_ns"
end
* --- common mode: window 20..30 ns, input edge's 50% at 20.05 ns; scale from the diff mode
let k = 0
foreach name acm i5c
  if k = 0
    let sc = scale_ad
  else
    let sc = scale_i5d
  end
  let k = k + 1
  meas tran rs_y0 avg $name from=18n to=20n
  meas tran rs_y1 avg $name from=28n to=30n
  let dy = rs_y1 - rs_y0
  let yn = ($name - rs_y1)/sc
  meas tran rs_ymax max yn from=20n to=30n
  meas tran rs_ymin min yn from=20n to=30n
  let e = abs(yn) - 0.01
  meas tran rs_ts when e=0 cross=LAST from=20.05n to=30n
  if ( length(rs_ymax) > 0 & length(sc) > 0 )
    if dy >= 0
      let os = 100*rs_ymax
    else
      let os = -100*rs_ymin
    end
    if os < 0
      let os = 0
    end
    * a response that never leaves the 1% band is settled at the edge
    if length(rs_ts) > 0
      let tsn = (rs_ts - 20.05e-9)*1e9
    else
      let tsn = 0
    end
    let rel = 100*dy/sc
    echo "cm_$name: change $&rel % of scale, overshoot $&os %, settle $&tsn ns"
    echo "cm_{$name}_overshoot_pct = $&os"
    echo "cm_{$name}_settle_ns = $&tsn"
    let nok = nok + 1
    if os > worst_os
      let worst_os = os
    end
    if tsn > worst_ts
      let worst_ts = tsn
    end
  end
end
if nok = 5
  echo "overshoot_pct = $&worst_os"
  echo "settle_ns = $&worst_ts"
else
  echo "reg_step: only $&nok of 5 responses measured; no figure"
end
* ---- node A's responses on a 10 ps grid, for the datasheet
set tranplot = $curplot
setplot new
compose time start=0 stop=30e-9 step=10e-12
setscale time
let a_diff = interpolate({$tranplot}.ad)
let a_cm = interpolate({$tranplot}.acm)
let in_diff = interpolate({$tranplot}.vind)
set wr_singlescale
set wr_vecnames
wrdata reg_step_a.txt a_diff a_cm in_diff
shell date +%s.%N | cat - runtime_t0.txt | paste -sd- | bc | xargs printf runtime:\\\\040%.1f\\\\040s\\\\n
.endc
.end
