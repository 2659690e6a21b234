binflash compare ac: differential gain and bandwidth of bf_pre and the reference pair bf_rpair
* Each preamplifier sits at the T16 decision point on its own copy of the real ladder, with
* its own bf_bias, VIN = T16 through 50 ohm and its latch as load (CLK low: in reset).
* H = v(OUTP, OUTN) / v(VIN, T16). gain = |H| at 10 kHz, f3db_ghz where |H| first falls
* to gain / sqrt(2), gbw_ghz = gain x f3db_ghz. idd_ua is the preamplifier's own supply
* current, vout_cm_v its output common mode and tail_v its tail node, all at the operating
* point; prefix frc_ for bf_pre, rpair_ for bf_rpair.

.param vtap=1.22
* ---- include: ladder, fixture, the reference pair
.include $ROOT/top/bf_ladder.spice
.include $ROOT/benches/compare/bf_ladder_nocap.spice
.include $ROOT/benches/compare/fixture.spice
.include $ROOT/benches/compare/bf_rpair.spice

* ---- supplies and reference sources
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vrefp rp 0 1.54
vrefn rn 0 0.90
vck ck 0 dc 0

* ---- FRC preamplifier
xl_frc rp rn t16_frc vss compare_ladder
xb_frc vdd vss vbn_frc vbp_frc vbs_frc vss bf_bias
vvin_frc vs_frc 0 dc {vtap} ac 1
rvin_frc vs_frc vin_frc 50
vm_frc vdd vdd_frc 0
xp_frc vdd_frc vss vin_frc t16_frc op_frc on_frc vbn_frc vbp_frc vbs_frc bf_pre
rck_frc ck cka_frc 50
xck_frc cka_frc vss vss vddd vddd clk_frc sky130_fd_sc_hd__clkbuf_4
xt_frc vdd vddd vss op_frc on_frc clk_frc q_frc bf_latch
xq1_frc q_frc vss vss vddd vddd qb1_frc sky130_fd_sc_hd__inv_1
xq2_frc q_frc vss vss vddd vddd qb2_frc sky130_fd_sc_hd__inv_1
xq3_frc q_frc vss vss vddd vddd qb3_frc sky130_fd_sc_hd__inv_1

* ---- resistor-loaded reference pair
xl_rpair rp rn t16_rpair vss compare_ladder
xb_rpair vdd vss vbn_rpair vbp_rpair vbs_rpair vss bf_bias
vvin_rpair vs_rpair 0 dc {vtap} ac 1
rvin_rpair vs_rpair vin_rpair 50
vm_rpair vdd vdd_rpair 0
xp_rpair vdd_rpair vss vin_rpair t16_rpair op_rpair on_rpair vbn_rpair vbp_rpair vbs_rpair bf_rpair
rck_rpair ck cka_rpair 50
xck_rpair cka_rpair vss vss vddd vddd clk_rpair sky130_fd_sc_hd__clkbuf_4
xt_rpair vdd vddd vss op_rpair on_rpair clk_rpair q_rpair bf_latch
xq1_rpair q_rpair vss vss vddd vddd qb1_rpair sky130_fd_sc_hd__inv_1
xq2_rpair q_rpair vss vss vddd vddd qb2_rpair sky130_fd_sc_hd__inv_1
xq3_rpair q_rpair vss vss vddd vddd qb3_rpair sky130_fd_sc_hd__inv_1

.save v(t16_frc) v(vin_frc) v(op_frc) v(on_frc) v(xp_frc.tail) i(vm_frc) v(t16_rpair) v(vin_rpair) v(op_rpair) v(on_rpair) v(xp_rpair.tail) i(vm_rpair)

.control
set num_threads=1
shell date +%s.%N | dd of=runtime_t0.txt status=none
op
let vt = v(t16_frc)
set vtv = "$&vt"
alterparam vtap = $vtv
reset
op
foreach p frc rpair
  let cm = (v(op_{$p}) + v(on_{$p}))/2
  let id = abs(i(vm_{$p}))*1e6
  let tl = v(xp_{$p}.tail)
  echo "{$p}_idd_ua = $&id"
  echo "{$p}_vout_cm_v = $&cm"
  echo "{$p}_tail_v = $&tl"
end
ac dec 20 1e4 2e10
let nok = 0
foreach p frc rpair
  let h = mag((v(op_{$p}) - v(on_{$p}))/(v(vin_{$p}) - v(t16_{$p})))
  let g0 = h[0]
  let thr = g0/sqrt(2)
  meas ac f3 when h=$&thr fall=1
  if length(f3) > 0
    let fg = f3/1e9
    let gbw = g0*fg
    echo "{$p}_gain = $&g0"
    echo "{$p}_f3db_ghz = $&fg"
    echo "{$p}_gbw_ghz = $&gbw"
    let nok = nok + 1
  end
end
if nok < 2
  echo "error: only $&nok of 2 bandwidths measured"
end
shell date +%s.%N | cat - runtime_t0.txt | paste -sd- | bc | xargs printf runtime:\\040%.1f\\040s\\n
.endc
.end
