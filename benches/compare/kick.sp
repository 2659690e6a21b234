binflash compare kick: kickback of bf_pre and the reference pair bf_rpair, with and without the tap capacitor
* Four copies of the kickback bench's fixture, each with its own ladder, bf_bias, VIN source
* and clock buffer: the slice at T16 (bf_slice, or bf_rslice with bf_rpair in bf_pre's place)
* on the real ladder, either of drawn units or of units with no tap capacitor. VIN is
* T16 + 1 LSB and T16 - 1 LSB on alternate cycles through 50 ohm, as in the kickback bench.
* For edges 3..7 the peak |v - v(edge)| from the source edge to the VIN step, at T16 and at
* VIN: {fixture}_kick_tap_mv and {fixture}_kick_vin_mv, the largest of the five, in mV.
* A fixture whose latch decides wrongly on any of the five edges prints no figure.

.param vtap=1.22 tclk=1n
* ---- include: the slices, the ladders and the fixture
.include $ROOT/top/bf_slice.spice
.include $ROOT/benches/compare/bf_rslice.spice
.include $ROOT/benches/compare/bf_rpair.spice
.include $ROOT/top/bf_ladder.spice
.include $ROOT/benches/compare/bf_ladder_nocap.spice
.include $ROOT/benches/compare/fixture.spice

* ---- supplies, reference and clock sources
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
vrefp rp 0 1.54
vrefn rn 0 0.90
vck ck 0 pulse(0 {vddd} {tclk} 100p 100p 4.9n 10n)

* ---- FRC preamplifier, tap capacitor as drawn
xs_frc vdd vddd vss vin_frc t16_frc clk_frc vbn_frc vbp_frc vbs_frc q_frc bf_slice
xl_frc rp rn t16_frc vss compare_ladder
xb_frc vdd vss vbn_frc vbp_frc vbs_frc vss bf_bias
vvin_frc vs_frc 0 pulse({vtap+0.02} {vtap-0.02} 8n 100p 100p 9.9n 20n)
rvin_frc vs_frc vin_frc 50
rck_frc ck cka_frc 50
xck_frc cka_frc vss vss vddd vddd clk_frc sky130_fd_sc_hd__clkbuf_4
xq1_frc q_frc vss vss vddd vddd qb1_frc sky130_fd_sc_hd__inv_1
xq2_frc q_frc vss vss vddd vddd qb2_frc sky130_fd_sc_hd__inv_1
xq3_frc q_frc vss vss vddd vddd qb3_frc sky130_fd_sc_hd__inv_1

* ---- FRC preamplifier, no tap capacitor
xs_frc_nocap vdd vddd vss vin_frc_nocap t16_frc_nocap clk_frc_nocap vbn_frc_nocap vbp_frc_nocap vbs_frc_nocap q_frc_nocap bf_slice
xl_frc_nocap rp rn t16_frc_nocap vss compare_ladder_nocap
xb_frc_nocap vdd vss vbn_frc_nocap vbp_frc_nocap vbs_frc_nocap vss bf_bias
vvin_frc_nocap vs_frc_nocap 0 pulse({vtap+0.02} {vtap-0.02} 8n 100p 100p 9.9n 20n)
rvin_frc_nocap vs_frc_nocap vin_frc_nocap 50
rck_frc_nocap ck cka_frc_nocap 50
xck_frc_nocap cka_frc_nocap vss vss vddd vddd clk_frc_nocap sky130_fd_sc_hd__clkbuf_4
xq1_frc_nocap q_frc_nocap vss vss vddd vddd qb1_frc_nocap sky130_fd_sc_hd__inv_1
xq2_frc_nocap q_frc_nocap vss vss vddd vddd qb2_frc_nocap sky130_fd_sc_hd__inv_1
xq3_frc_nocap q_frc_nocap vss vss vddd vddd qb3_frc_nocap sky130_fd_sc_hd__inv_1

* ---- reference pair, tap capacitor as drawn
xs_rpair vdd vddd vss vin_rpair t16_rpair clk_rpair vbn_rpair vbp_rpair vbs_rpair q_rpair bf_rslice
xl_rpair rp rn t16_rpair vss compare_ladder
xb_rpair vdd vss vbn_rpair vbp_rpair vbs_rpair vss bf_bias
vvin_rpair vs_rpair 0 pulse({vtap+0.02} {vtap-0.02} 8n 100p 100p 9.9n 20n)
rvin_rpair vs_rpair vin_rpair 50
rck_rpair ck cka_rpair 50
xck_rpair cka_rpair vss vss vddd vddd clk_rpair sky130_fd_sc_hd__clkbuf_4
xq1_rpair q_rpair vss vss vddd vddd qb1_rpair sky130_fd_sc_hd__inv_1
xq2_rpair q_rpair vss vss vddd vddd qb2_rpair sky130_fd_sc_hd__inv_1
xq3_rpair q_rpair vss vss vddd vddd qb3_rpair sky130_fd_sc_hd__inv_1

* ---- reference pair, no tap capacitor
xs_rpair_nocap vdd vddd vss vin_rpair_nocap t16_rpair_nocap clk_rpair_nocap vbn_rpair_nocap vbp_rpair_nocap vbs_rpair_nocap q_rpair_nocap bf_rslice
xl_rpair_nocap rp rn t16_rpair_nocap vss compare_ladder_nocap
xb_rpair_nocap vdd vss vbn_rpair_nocap vbp_rpair_nocap vbs_rpair_nocap vss bf_bias
vvin_rpair_nocap vs_rpair_nocap 0 pulse({vtap+0.02} {vtap-0.02} 8n 100p 100p 9.9n 20n)
rvin_rpair_nocap vs_rpair_nocap vin_rpair_nocap 50
rck_rpair_nocap ck cka_rpair_nocap 50
xck_rpair_nocap cka_rpair_nocap vss vss vddd vddd clk_rpair_nocap sky130_fd_sc_hd__clkbuf_4
xq1_rpair_nocap q_rpair_nocap vss vss vddd vddd qb1_rpair_nocap sky130_fd_sc_hd__inv_1
xq2_rpair_nocap q_rpair_nocap vss vss vddd vddd qb2_rpair_nocap sky130_fd_sc_hd__inv_1
xq3_rpair_nocap q_rpair_nocap vss vss vddd vddd qb3_rpair_nocap sky130_fd_sc_hd__inv_1

.save v(vddd) v(t16_frc) v(vin_frc) v(q_frc) v(t16_frc_nocap) v(vin_frc_nocap) v(q_frc_nocap) v(t16_rpair) v(vin_rpair) v(q_rpair) v(t16_rpair_nocap) v(vin_rpair_nocap) v(q_rpair_nocap)

.control
set num_threads=1
shell date +%s.%N | dd of=runtime_t0.txt status=none
op
let vt = v(t16_frc)
alterparam vtap = $&vt
reset
tran 5p 72n
set tranplot = $curplot
let qh = v(vddd)[0]/2
foreach p frc frc_nocap rpair rpair_nocap
  let kick_t16 = 0
  let kick_vin = 0
  let nbad = 0
  let nk = 0
  let want = 1
  let k = 3
  repeat 5
    let tk = 1e-9 + 10e-9*(k-1)
    let te = tk + 6.9e-9
    let tq = tk + 6e-9
    meas tran kb find v(t16_{$p}) at=$&tk
    meas tran khi max v(t16_{$p}) from=$&tk to=$&te
    meas tran klo min v(t16_{$p}) from=$&tk to=$&te
    let kick_t16 = max(kick_t16, max(khi - kb, kb - klo))
    meas tran kb find v(vin_{$p}) at=$&tk
    meas tran khi max v(vin_{$p}) from=$&tk to=$&te
    meas tran klo min v(vin_{$p}) from=$&tk to=$&te
    let kick_vin = max(kick_vin, max(khi - kb, kb - klo))
    meas tran qv find v(q_{$p}) at=$&tq
    if want gt 0.5
      if qv lt qh
        let nbad = nbad + 1
      end
    else
      if qv gt qh
        let nbad = nbad + 1
      end
    end
    let want = 1 - want
    let nk = nk + 1
    let k = k + 1
  end
  let ktm = kick_t16*1e3
  let kvm = kick_vin*1e3
  echo "{$p}_decision_errors = $&nbad"
  if nk eq 5
    if nbad eq 0
      echo "{$p}_kick_tap_mv = $&ktm"
      echo "{$p}_kick_vin_mv = $&kvm"
    else
      echo "error: {$p}: $&nbad wrong decisions of 5, no kick figures"
    end
  end
end
* ---- v(T16) in edge 5's window on a 10 ps grid, for the datasheet
foreach p frc frc_nocap rpair rpair_nocap
  let tap_{$p} = v(t16_{$p})
end
setplot new
compose time start=41e-9 stop=47.9e-9 step=10e-12
setscale time
foreach p frc frc_nocap rpair rpair_nocap
  let tap_{$p} = interpolate({$tranplot}.tap_{$p})
end
set wr_singlescale
set wr_vecnames
wrdata kick_taps.txt tap_frc tap_frc_nocap tap_rpair tap_rpair_nocap
shell date +%s.%N | cat - runtime_t0.txt | paste -sd- | bc | xargs printf runtime:\\\\040%.1f\\\\040s\\\\n
.endc
.end
