binflash reg_step: the FRC regulation loop of bf_pre, small differential and common-mode steps
* The regulation loop of the folded FRC preamplifier (the architecture, section The slice):
* each folding node (A, AB) drives the other side's cascode gate through a level shifter,
* so a differential input moves A and AB oppositely and M5/M6 see about twice the swing on
* their source-gate voltage. This bench steps the input and watches
*   node A differentially:      ad  = v(A) - v(AB)
*   M5's drain current:         i5d = i(M5) - i(M6), read as the drops across RD5 and RD6,
*                               the kit resistors (2 kohm) in series with the cascodes' drains
*                               inside bf_pre: i(M5) = (v(D5) - v(OUTN)) / RD5. No meter sits
*                               in the cell; the bench prints the drops (volts), a current
*                               times the same resistor, so the normalised waveform is i5's.
* in the differential mode: a 2 mV step of VIN at 5 ns, 100 ps edge, through 50 ohm; and
*   node A's common mode:       acm = (v(A) + v(AB))/2
*   the cascodes' mean current: i5c = (i(M5) + i(M6))/2, from the same drops
* in the common mode: both inputs step by 20 mV at 20 ns, 100 ps edges.
* Both inputs hang on the real tap T16 (bf_ladder), each through its own series step source
* and 50 ohm: VIN = T16 + 2 mV step + 20 mV step, INN = T16 + 20 mV step. (Stepping the
* ladder ends instead gave no common-mode step: the tap's MIM decoupling settles through the
* ladder with a ~6 ns time constant, so VIN led T16 by up to 20 mV and the "common-mode"
* figure timed the ladder; and VIN fed alone from its own source saw the input pair's kick
* into T16 as a differential error recovering at the same pace.)
* The latch's SR pair starts in a set state (.ic): from a balanced operating point it
* resolved by itself at ~11.7 ns at ss_cold and kicked the outputs inside the window.
* Differential mode: each response is normalised to its own change (y0 = mean over the 2 ns
* before the step, y1 = mean over the last 2 ns of its 10 ns window); overshoot = largest
* excursion beyond y1 in % of |y1 - y0|; settle = last time |y - y1| > 1% of |y1 - y0|, from
* the input edge's 50% point.
* Common mode: the folding nodes and the cascode currents hardly move (the tail takes the
* step), so a response has almost no change of its own to be normalised to. Each is judged
* against the signal scale instead: the change that an input step of the same size (20 mV)
* makes on one folding node, or one cascode current, in the differential mode (10x the
* 2 mV step's |y1 - y0| / 2). Overshoot = largest excursion beyond the final value, settle =
* last time |y - y1| exceeds 1% of that scale.
* overshoot_pct and settle_ns are the worst of the four responses; each is also printed.
* Load: bf_latch (clock low through 50 ohm: in reset), as in the slice.
* Tolerances are tightened: 1% of the current step is a few microvolts of drop.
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

* ---- bias, DUT at T16, latch as load
xb vdd vss vbn vbp vbs bf_bias
xdut vdd vss vin inn outp outn vbn vbp vbs bf_pre
vclk clks 0 0
rclk clks clk 50
xlat vdd vddd vss outp outn clk q bf_latch
.ic v(q)=0

.save v(xdut.a) v(xdut.ab) v(xdut.d5) v(xdut.d6) v(outp) v(outn) v(vin) v(inn) v(t16)

.control
set num_threads=1
shell date +%s.%N | dd of=runtime_t0.txt status=none
tran 2p 30n
let ad = v(xdut.a) - v(xdut.ab)
let i5d = (v(xdut.d5) - v(outn)) - (v(xdut.d6) - v(outp))
let acm = (v(xdut.a) + v(xdut.ab))/2
let i5c = ((v(xdut.d5) - v(outn)) + (v(xdut.d6) - v(outp)))/2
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
    echo "diff_$name: change $&dy V, overshoot $&os %, settle $&tsn ns"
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
if nok = 4
  echo "overshoot_pct = $&worst_os"
  echo "settle_ns = $&worst_ts"
else
  echo "reg_step: only $&nok of 4 responses measured; no figure"
end
shell date +%s.%N | cat - runtime_t0.txt | paste -sd- | bc | xargs printf runtime:\\\\040%.1f\\\\040s\\\\n
.endc
.end
