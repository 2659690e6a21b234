binflash bias_startup: start-up of the drawn bias from a supply ramp, 31 preamplifiers as load
* the startup bench's fixture less what its settling figure does not use: no latch, no supply
* step after start-up (the servo's rows stay with startup); PD_BIAS tied low
*   settle_us: worst of the beta multiplier's and the total VDD current, 5 % band from 11 us

* ---- supplies: ramp from 1 us to 11 us
vsup vdds 0 pwl(0 0 1u 0 11u {vdd})
rsup vdds vdd 1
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

.save v(vdd) i(vsup) v(xb.rs)

.control
set num_threads=1
shell date +%s.%N | dd of=runtime_t0.txt status=none
* 10 ns steps: settle_us 1.307 us at tt against 1.305 us with 2 ns steps, in a fifth of the time
tran 10n 29u
let ib = v(xb.rs)
let itot = -i(vsup)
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
shell date +%s.%N | cat - runtime_t0.txt | paste -sd- | bc | xargs printf runtime:\\\\040%.1f\\\\040s\\\\n
.endc
.end
