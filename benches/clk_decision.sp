binflash clk_decision: a slice's decision at 10 mV overdrive after a full-scale opposite sample, from the CLK pin through bf_clk
* bench edges at 5, 15, 25, 35 ns; VIN steps 3 ns after each, once the latch has decided
*   edge 1: T16 - 320 mV (Q = 0)
*   edge 2: T16 + 10 mV  (delay_up)
*   edge 3: T16 + 320 mV (Q stays 1)
*   edge 4: T16 - 10 mV  (delay_dn)
* delay_ns: the worse, bf_clk's CLK pin 50 % to Q 50 %

.param vtap=1.22 tclk=5n
.csparam vh={vddd/2}
* ---- include: the slice (bf_pre + bf_latch), a level above the leaf cells
.include $ROOT/top/bf_slice.spice

* ---- device under test first: its mismatch draws stay put
xs vdd vddd vss vin t16 clk_s vbn vbp vbs q bf_slice

* ---- clock receiver, gate and tree; PD low
xclk vddd vss clk clk_s clk_e vss pd_bias bf_clk

* ---- supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* ---- reference: ladder ends through 10 ohm each (a reference buffer's output impedance)
vrefp rp 0 1.54
vrefn rn 0 0.90
rrp rp vrefp 10
rrn rn vrefn 10
.include $ROOT/top/bf_ladder.spice
xlad vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vss bf_ladder

* ---- the other 30 taps: one input-device gate each (kit nfet 100/0.15)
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

* ---- bias: the real bf_bias
xbias vdd vss vbn vbp vbs vss bf_bias

* ---- CLK_S load: the other 30 latches' clock inputs, each the tail MT (6/0.15, its source and
* drain near VSS) and the four reset switches MR1-MR4 (0.5/0.15, at VDD), with the 6.3 fF of
* its extracted CLK wiring. Against 30 bf_latch instances (ss_cold, extracted) the delay reads
* 2.4 ps longer (2.7910 against 2.7886 ns), in a fifth of their 61 s.
xcn vss clk_s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=180 nf=60 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xcp vdd clk_s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=120 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
Cw_lat clk_s vss 189f

* ---- CLK_S spine along the row (top level's estimate)
Cw_clks clk_s vss 80f

* ---- CLK_E load: the encoder's five output flops
xe1 clk_e vddd vddd vss vss vddd vddd qe1 sky130_fd_sc_hd__dfrtp_1
xe2 clk_e vddd vddd vss vss vddd vddd qe2 sky130_fd_sc_hd__dfrtp_1
xe3 clk_e vddd vddd vss vss vddd vddd qe3 sky130_fd_sc_hd__dfrtp_1
xe4 clk_e vddd vddd vss vss vddd vddd qe4 sky130_fd_sc_hd__dfrtp_1
xe5 clk_e vddd vddd vss vss vddd vddd qe5 sky130_fd_sc_hd__dfrtp_1

* ---- input: bench source through 50 ohm, 100 ps edges
vvin vs 0 pwl(0 {vtap-0.32} 7.95n {vtap-0.32} 8.05n {vtap+0.01} 17.95n {vtap+0.01} 18.05n {vtap+0.32} 27.95n {vtap+0.32} 28.05n {vtap-0.01})
rvin vs vin 50

* ---- clock: bench source through 50 ohm, 100 ps edges
* Two short pulses before the first edge clear bf_clk's PD synchroniser, whose state the
* operating point leaves open (with it set, the first two edges would be gated).
vck ck ckf pulse(0 {vddd} {tclk} 100p 100p 4.9n 10n)
vckf ckf 0 pwl(0 0 0.45n 0 0.55n {vddd} 0.95n {vddd} 1.05n 0 1.45n 0 1.55n {vddd} 1.95n {vddd} 2.05n 0)
rck ck clk 50

* ---- load of Q: the encoder's bubble-fix gates (three gate inputs)
xq1 q vss vss vddd vddd qb1 sky130_fd_sc_hd__inv_1
xq2 q vss vss vddd vddd qb2 sky130_fd_sc_hd__inv_1
xq3 q vss vss vddd vddd qb3 sky130_fd_sc_hd__inv_1

.save v(q) v(clk) v(clk_s) v(t16)

.control
set num_threads=1
shell date +%s.%N | dd of=runtime_t0.txt status=none
op
let vt = v(t16)
alterparam vtap = $&vt
reset
tran 20p 40n
meas tran q1 find v(q) at=14.5n
meas tran q2 find v(q) at=24.5n
meas tran q3 find v(q) at=34.5n
meas tran q4 find v(q) at=39.9n
* every decision must be right, the 10 mV ones within their own clock cycle
let qok = (q1 lt vh) * (q2 gt vh) * (q3 gt vh) * (q4 lt vh)
if qok
  meas tran tup trig v(clk) val=$&vh td=14n rise=1 targ v(q) val=$&vh td=14n rise=1
  meas tran tdn trig v(clk) val=$&vh td=34n rise=1 targ v(q) val=$&vh td=34n fall=1
  meas tran sup trig v(clk) val=$&vh td=14n rise=1 targ v(clk_s) val=$&vh td=14n rise=1
  let dup = tup*1e9
  let ddn = tdn*1e9
  let tree = sup*1e9
  let dmax = dup
  if ddn gt dup
    let dmax = ddn
  end
  echo "tree_ns = $&tree"
  echo "delay_up_ns = $&dup"
  echo "delay_dn_ns = $&ddn"
  echo "delay_ns = $&dmax"
else
  echo "error: a decision was wrong (Q at the end of cycles 1-4: $&q1 $&q2 $&q3 $&q4 V)"
end
shell date +%s.%N | cat - runtime_t0.txt | paste -sd- | bc | xargs printf runtime:\\\\040%.1f\\\\040s\\\\n
.endc
.end
