binflash recovery: 10 mV decisions 2 ns after a full-scale opposite input, both signs
* bench edges at 5, 15, 25 ns
*   0-13 ns     T16 + 320 mV (edge 1 decides 1)
*   13 ns       T16 - 10 mV  (edge 2 must decide 0: vod_fall_mv)
*   15.5 ns     T16 - 320 mV
*   23 ns       T16 + 10 mV  (edge 3 must decide 1: vod_rise_mv)
* vod: OUTP - OUTN at the latch's CLK 50 %, positive on the right side; vod_mv the smaller

.param vtap=1.22 tclk=5n
.csparam vh={vddd/2}
* ---- include: the slice (bf_pre + bf_latch), a level above the leaf cells
.include $ROOT/top/bf_slice.spice

* ---- device under test first (its mismatch draws do not move with the fixture)
xs vdd vddd vss vin t16 clk vbn vbp vbs q bf_slice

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

* ---- the other 30 taps: one input-device gate each (a kit nfet of M3's size)
xg1 vss t1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg2 vss t2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg3 vss t3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg4 vss t4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg5 vss t5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg6 vss t6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg7 vss t7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg8 vss t8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg9 vss t9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg10 vss t10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg11 vss t11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg12 vss t12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg13 vss t13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg14 vss t14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg15 vss t15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg17 vss t17 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg18 vss t18 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg19 vss t19 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg20 vss t20 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg21 vss t21 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg22 vss t22 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg23 vss t23 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg24 vss t24 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg25 vss t25 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg26 vss t26 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg27 vss t27 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg28 vss t28 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg29 vss t29 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg30 vss t30 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xg31 vss t31 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

* ---- bias
xbias vdd vss vbn vbp vbs vss bf_bias

* ---- input: bench source through 50 ohm, 100 ps edges
vvin vs 0 pwl(0 {vtap+0.32} 12.95n {vtap+0.32} 13.05n {vtap-0.01} 15.45n {vtap-0.01} 15.55n {vtap-0.32} 22.95n {vtap-0.32} 23.05n {vtap+0.01})
rvin vs vin 50

* ---- clock: bench source through 50 ohm, 100 ps edges, into a kit clock buffer on VDDD
vck ck 0 pulse(0 {vddd} {tclk} 100p 100p 4.9n 10n)
rck ck cka 50
xckb cka vss vss vddd vddd clk sky130_fd_sc_hd__clkbuf_4

* ---- load of Q: three encoder gate inputs
xq1 q vss vss vddd vddd qb1 sky130_fd_sc_hd__inv_1
xq2 q vss vss vddd vddd qb2 sky130_fd_sc_hd__inv_1
xq3 q vss vss vddd vddd qb3 sky130_fd_sc_hd__inv_1

.save v(q) v(clk) v(t16) v(xs.outp) v(xs.outn)

.control
set num_threads=1
shell date +%s.%N | dd of=runtime_t0.txt status=none
op
let vt = v(t16)
alterparam vtap = $&vt
reset
tran 5p 30n
meas tran q1 find v(q) at=9.5n
meas tran q2 find v(q) at=19.5n
meas tran q3 find v(q) at=29.5n
meas tran tc2 when v(clk)=$&vh rise=2
meas tran tc3 when v(clk)=$&vh rise=3
if ( length(q3) > 0 & length(tc3) > 0 )
  let od = v(xs.outp) - v(xs.outn)
  meas tran od2 find od at=tc2
  meas tran od3 find od at=tc3
  let v2 = -od2*1e3
  let v3 = od3*1e3
  let vmin = v2
  if v3 lt v2
    let vmin = v3
  end
  let nerr = (q2 gt vh) + (q3 lt vh)
  echo "recovery: Q after edges 1-3 $&q1 $&q2 $&q3 V; vod at edge 2 $&v2 mV, edge 3 $&v3 mV"
  if q1 lt vh
    echo "recovery: edge 1 (full scale above) decided 0; no figure"
  else
    echo "errors = $&nerr"
    echo "vod_fall_mv = $&v2"
    echo "vod_rise_mv = $&v3"
    echo "vod_mv = $&vmin"
  end
else
  echo "recovery: a measure failed; no figure"
end
shell date +%s.%N | cat - runtime_t0.txt | paste -sd- | bc | xargs printf runtime:\\\\040%.1f\\\\040s\\\\n
.endc
.end
