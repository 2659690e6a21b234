binflash clk_timing: CLK_E's lead over CLK_S and the SR outputs' change after CLK_E
* bench edges at 5, 15 ... 55 ns; VIN steps 2.5 ns after each, once the latch has decided
*   edge 1: T16 - 320 mV (Q = 0)
*   edge 2: T16 + 320 mV (sr_min_up)
*   edge 3: T16 - 320 mV (sr_min_dn)
*   edge 4: T16 + 10 mV  (sr_max_up)
*   edge 5: T16 + 320 mV (Q stays 1)
*   edge 6: T16 - 10 mV  (sr_max_dn)
* times from CLK_E 50 % to Q 50 %; clke_lead_ns from CLK_E 50 % to CLK_S 50 %

.param vtap=1.22 tclk=5n
.csparam vh={vddd/2}
.include $ROOT/top/bf_slice.spice

* ---- device under test: the slice at T16 (first, so its mismatch draws stay put)
xs vdd vddd vss vin t16 clk_s vbn vbp vbs q bf_slice

* ---- clock receiver, gate and tree; PD low
xclk vddd vss clk clk_s clk_e vss pd_bias bf_clk

* ---- supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* ---- reference ladder, ends through 10 ohm
vrefp rp 0 1.54
vrefn rn 0 0.90
rrp rp vrefp 10
rrn rn vrefn 10
.include $ROOT/top/bf_ladder.spice
xlad vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vss bf_ladder

* ---- the other 30 taps: one input-device gate each, as in the decision bench
xg1 vss t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg2 vss t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg3 vss t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg4 vss t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg5 vss t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg6 vss t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg7 vss t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg8 vss t8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg9 vss t9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg10 vss t10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg11 vss t11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg12 vss t12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg13 vss t13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg14 vss t14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg15 vss t15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg17 vss t17 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg18 vss t18 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg19 vss t19 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg20 vss t20 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg21 vss t21 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg22 vss t22 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg23 vss t23 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg24 vss t24 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg25 vss t25 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg26 vss t26 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg27 vss t27 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg28 vss t28 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg29 vss t29 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg30 vss t30 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg31 vss t31 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=100 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

* ---- bias
xbias vdd vss vbn vbp vbs vss bf_bias

* ---- CLK_S load: the other 30 latches, inputs 20 mV apart at the preamp's output common mode
vlp lp 0 0.81
vln ln 0 0.79
xl1 vdd vddd vss lp ln clk_s ql1 bf_latch
xl2 vdd vddd vss lp ln clk_s ql2 bf_latch
xl3 vdd vddd vss lp ln clk_s ql3 bf_latch
xl4 vdd vddd vss lp ln clk_s ql4 bf_latch
xl5 vdd vddd vss lp ln clk_s ql5 bf_latch
xl6 vdd vddd vss lp ln clk_s ql6 bf_latch
xl7 vdd vddd vss lp ln clk_s ql7 bf_latch
xl8 vdd vddd vss lp ln clk_s ql8 bf_latch
xl9 vdd vddd vss lp ln clk_s ql9 bf_latch
xl10 vdd vddd vss lp ln clk_s ql10 bf_latch
xl11 vdd vddd vss lp ln clk_s ql11 bf_latch
xl12 vdd vddd vss lp ln clk_s ql12 bf_latch
xl13 vdd vddd vss lp ln clk_s ql13 bf_latch
xl14 vdd vddd vss lp ln clk_s ql14 bf_latch
xl15 vdd vddd vss lp ln clk_s ql15 bf_latch
xl16 vdd vddd vss lp ln clk_s ql16 bf_latch
xl17 vdd vddd vss lp ln clk_s ql17 bf_latch
xl18 vdd vddd vss lp ln clk_s ql18 bf_latch
xl19 vdd vddd vss lp ln clk_s ql19 bf_latch
xl20 vdd vddd vss lp ln clk_s ql20 bf_latch
xl21 vdd vddd vss lp ln clk_s ql21 bf_latch
xl22 vdd vddd vss lp ln clk_s ql22 bf_latch
xl23 vdd vddd vss lp ln clk_s ql23 bf_latch
xl24 vdd vddd vss lp ln clk_s ql24 bf_latch
xl25 vdd vddd vss lp ln clk_s ql25 bf_latch
xl26 vdd vddd vss lp ln clk_s ql26 bf_latch
xl27 vdd vddd vss lp ln clk_s ql27 bf_latch
xl28 vdd vddd vss lp ln clk_s ql28 bf_latch
xl29 vdd vddd vss lp ln clk_s ql29 bf_latch
xl30 vdd vddd vss lp ln clk_s ql30 bf_latch

* ---- CLK_S spine along the row (top level's estimate)
Cw_clks clk_s vss 80f

* ---- CLK_E load: the encoder's five output flops
xe1 clk_e vddd vddd vss vss vddd vddd qe1 sky130_fd_sc_hd__dfrtp_1
xe2 clk_e vddd vddd vss vss vddd vddd qe2 sky130_fd_sc_hd__dfrtp_1
xe3 clk_e vddd vddd vss vss vddd vddd qe3 sky130_fd_sc_hd__dfrtp_1
xe4 clk_e vddd vddd vss vss vddd vddd qe4 sky130_fd_sc_hd__dfrtp_1
xe5 clk_e vddd vddd vss vss vddd vddd qe5 sky130_fd_sc_hd__dfrtp_1

* ---- input: bench source through 50 ohm, 100 ps edges
vvin vs 0 pwl(0 {vtap-0.32} 7.45n {vtap-0.32} 7.55n {vtap+0.32} 17.45n {vtap+0.32} 17.55n {vtap-0.32}
+ 27.45n {vtap-0.32} 27.55n {vtap+0.01} 37.45n {vtap+0.01} 37.55n {vtap+0.32} 47.45n {vtap+0.32} 47.55n {vtap-0.01})
rvin vs vin 50

* ---- clock: bench source through 50 ohm, 100 ps edges
* Two short pulses before the first edge clear bf_clk's PD synchroniser, whose state the
* operating point leaves open (with it set, the first two edges would be gated).
vck ck ckf pulse(0 {vddd} {tclk} 100p 100p 4.9n 10n)
vckf ckf 0 pwl(0 0 0.45n 0 0.55n {vddd} 0.95n {vddd} 1.05n 0 1.45n 0 1.55n {vddd} 1.95n {vddd} 2.05n 0)
rck ck clk 50

* ---- Q load: the encoder's bubble-fix gates (three gate inputs)
xq1 q vss vss vddd vddd qb1 sky130_fd_sc_hd__inv_1
xq2 q vss vss vddd vddd qb2 sky130_fd_sc_hd__inv_1
xq3 q vss vss vddd vddd qb3 sky130_fd_sc_hd__inv_1

.save v(q) v(clk_e) v(clk_s) v(t16)

.control
set num_threads=1
shell date +%s.%N | dd of=runtime_t0.txt status=none
op
let vt = v(t16)
alterparam vtap = $&vt
reset
tran 5p 60n
meas tran q1 find v(q) at=14.5n
meas tran q2 find v(q) at=24.5n
meas tran q3 find v(q) at=34.5n
meas tran q4 find v(q) at=44.5n
meas tran q5 find v(q) at=54.5n
meas tran q6 find v(q) at=59.5n
* every decision right, each within its own cycle
let qok = (q1 lt vh) * (q2 gt vh) * (q3 lt vh) * (q4 gt vh) * (q5 gt vh) * (q6 lt vh)
if qok
  meas tran lead trig v(clk_e) val=$&vh td=54n rise=1 targ v(clk_s) val=$&vh td=54n rise=1
  meas tran mup trig v(clk_e) val=$&vh td=14n rise=1 targ v(q) val=$&vh td=14n rise=1
  meas tran mdn trig v(clk_e) val=$&vh td=24n rise=1 targ v(q) val=$&vh td=24n fall=1
  meas tran xup trig v(clk_e) val=$&vh td=34n rise=1 targ v(q) val=$&vh td=34n rise=1
  meas tran xdn trig v(clk_e) val=$&vh td=54n rise=1 targ v(q) val=$&vh td=54n fall=1
  let lead_ns = lead*1e9
  let min_up = mup*1e9
  let min_dn = mdn*1e9
  let max_up = xup*1e9
  let max_dn = xdn*1e9
  let smin = min_up
  if min_dn lt min_up
    let smin = min_dn
  end
  let smax = max_up
  if max_dn gt max_up
    let smax = max_dn
  end
  echo "clke_lead_ns = $&lead_ns"
  echo "sr_min_up_ns = $&min_up"
  echo "sr_min_dn_ns = $&min_dn"
  echo "sr_min_ns = $&smin"
  echo "sr_max_up_ns = $&max_up"
  echo "sr_max_dn_ns = $&max_dn"
  echo "sr_max_ns = $&smax"
else
  echo "error: a decision was wrong (Q at the end of cycles 1-6: $&q1 $&q2 $&q3 $&q4 $&q5 $&q6 V)"
end
shell date +%s.%N | cat - runtime_t0.txt | paste -sd- | bc | xargs printf runtime:\\\\040%.1f\\\\040s\\\\n
.endc
.end
