binflash startup: bias start-up from a supply ramp, and the replica servo after it
* bf_bias with its real load: 31 preamplifiers on the ladder, one latch on T16
* VDD ramps 0 -> vdd over 1..11 us through 1 ohm, then +20 mV at 30 us
*   settle_us: worst of the beta multiplier's and the total VDD current, 5 % band from 11 us
*   aservo_overshoot_pct, aservo_settle_ns: a_cm of T16 after the step, 5 % band

* ---- supplies: ramp, then a 20 mV step
vsup vdds 0 pwl(0 0 1u 0 11u {vdd} 30.0001u {vdd} 30.1001u {vdd+0.02})
rsup vdds vdd 1
vddd vddd 0 {vddd}
vss vss 0 0

* ---- reference and input (their own sources; they do not ramp)
vrefp rp 0 1.54
vrefn rn 0 0.90
rrp rp vrefp 10
rrn rn vrefn 10
.include $ROOT/top/bf_ladder.spice
xlad vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vss bf_ladder
vin vins 0 1.22
rin vins vin 50

* ---- bias and the 31 preamplifiers
xb vdd vss vbn vbp vbs vss bf_bias
xp1 vdd vss vin t1 op1 on1 vbn vbp vbs bf_pre
xp2 vdd vss vin t2 op2 on2 vbn vbp vbs bf_pre
xp3 vdd vss vin t3 op3 on3 vbn vbp vbs bf_pre
xp4 vdd vss vin t4 op4 on4 vbn vbp vbs bf_pre
xp5 vdd vss vin t5 op5 on5 vbn vbp vbs bf_pre
xp6 vdd vss vin t6 op6 on6 vbn vbp vbs bf_pre
xp7 vdd vss vin t7 op7 on7 vbn vbp vbs bf_pre
xp8 vdd vss vin t8 op8 on8 vbn vbp vbs bf_pre
xp9 vdd vss vin t9 op9 on9 vbn vbp vbs bf_pre
xp10 vdd vss vin t10 op10 on10 vbn vbp vbs bf_pre
xp11 vdd vss vin t11 op11 on11 vbn vbp vbs bf_pre
xp12 vdd vss vin t12 op12 on12 vbn vbp vbs bf_pre
xp13 vdd vss vin t13 op13 on13 vbn vbp vbs bf_pre
xp14 vdd vss vin t14 op14 on14 vbn vbp vbs bf_pre
xp15 vdd vss vin t15 op15 on15 vbn vbp vbs bf_pre
xp16 vdd vss vin t16 op16 on16 vbn vbp vbs bf_pre
xp17 vdd vss vin t17 op17 on17 vbn vbp vbs bf_pre
xp18 vdd vss vin t18 op18 on18 vbn vbp vbs bf_pre
xp19 vdd vss vin t19 op19 on19 vbn vbp vbs bf_pre
xp20 vdd vss vin t20 op20 on20 vbn vbp vbs bf_pre
xp21 vdd vss vin t21 op21 on21 vbn vbp vbs bf_pre
xp22 vdd vss vin t22 op22 on22 vbn vbp vbs bf_pre
xp23 vdd vss vin t23 op23 on23 vbn vbp vbs bf_pre
xp24 vdd vss vin t24 op24 on24 vbn vbp vbs bf_pre
xp25 vdd vss vin t25 op25 on25 vbn vbp vbs bf_pre
xp26 vdd vss vin t26 op26 on26 vbn vbp vbs bf_pre
xp27 vdd vss vin t27 op27 on27 vbn vbp vbs bf_pre
xp28 vdd vss vin t28 op28 on28 vbn vbp vbs bf_pre
xp29 vdd vss vin t29 op29 on29 vbn vbp vbs bf_pre
xp30 vdd vss vin t30 op30 on30 vbn vbp vbs bf_pre
xp31 vdd vss vin t31 op31 on31 vbn vbp vbs bf_pre
* estimated wire load of the three bias lines along the 31 slices (about 1 mm each)
cw_vbn vbn vss 100f
cw_vbp vbp vdd 100f
cw_vbs vbs vss 100f

* ---- the T16 slice's latch
vclk clks 0 0
rclk clks clk 50
xlat vdd vddd vss op16 on16 clk q bf_latch

.save v(vdd) i(vsup) v(xb.rs) v(xb.ar) v(xp16.a) v(xp16.ab) v(vbs) v(vbp) v(vbn)

.control
set num_threads=1
shell date +%s.%N | dd of=runtime_t0.txt status=none
tran 2n 40u
let ib = v(xb.rs)
let itot = -i(vsup)
let acm = (v(xp16.a) + v(xp16.ab))/2
let worst = -1
let nok = 0
foreach name ib itot
  meas tran su_f avg $name from=27u to=29u
  let e = abs($name/su_f - 1) - 0.05
  meas tran su_t when e=0 cross=LAST from=1u to=29u
  if ( length(su_f) > 0 & length(su_t) > 0 )
    let ts = (su_t - 11e-6)*1e6
    if ts < 0
      let ts = 0
    end
    echo "startup_{$name}_settle_us = $&ts"
    let nok = nok + 1
    if ts > worst
      let worst = ts
    end
  end
end
if nok = 2
  echo "settle_us = $&worst"
end
* --- the servo after a 20 mV supply step at 30.0001 us
meas tran sv_y0 avg acm from=28u to=30u
meas tran sv_y1 avg acm from=38u to=40u
meas tran sv_ar0 avg v(xb.ar) from=28u to=30u
meas tran sv_ar1 avg v(xb.ar) from=38u to=40u
let dy = sv_y1 - sv_y0
let dn = abs(dy)
if dn < 1e-3
  let dn = 1e-3
end
let yn = (acm - sv_y0)/dn
if dy < 0
  let yn = -yn
end
meas tran sv_max max yn from=30u to=40u
let e2 = abs((acm - sv_y1)/dn) - 0.05
meas tran sv_ts when e2=0 cross=LAST from=30.0001u to=40u
if ( length(sv_max) > 0 )
  let dyn = abs(dy)/dn
  let os = 100*(sv_max - dyn)/dyn
  if abs(dy) < 1e-3
    let os = 100*(sv_max - dyn)
  end
  if os < 0
    let os = 0
  end
  if length(sv_ts) > 0
    let tsn = (sv_ts - 30.0501e-6)*1e9
  else
    let tsn = 0
  end
  let dmv = dy*1e3
  let armv = (sv_ar1 - sv_ar0)*1e3
  echo "acm_step_mv = $&dmv"
  echo "ar_step_mv = $&armv"
  echo "aservo_overshoot_pct = $&os"
  echo "aservo_settle_ns = $&tsn"
end
* ---- supply, bias lines and supply current on a 20 ns grid, for the datasheet
set tranplot = $curplot
setplot new
compose time start=0 stop=40e-6 step=20e-9
setscale time
let vdd = interpolate({$tranplot}.vdd)
let vbn = interpolate({$tranplot}.vbn)
let vbp = interpolate({$tranplot}.vbp)
let vbs = interpolate({$tranplot}.vbs)
let itot = interpolate({$tranplot}.itot)
set wr_singlescale
set wr_vecnames
wrdata startup_bias.txt vdd vbn vbp vbs itot
shell date +%s.%N | cat - runtime_t0.txt | paste -sd- | bc | xargs printf runtime:\\\\040%.1f\\\\040s\\\\n
.endc
.end
