binflash clk_gate: PD moved across the clock by bisection, the narrowest CLK_S and CLK_E pulse
* bench CLK rises at 5, 15 ... 75 ns. Each run holds PD high from tpdr to tpdf, and every
* CLK_S and CLK_E pulse of the run is measured (50 % width), or counted absent.
*   entry: tpdr bisected over 9..19 ns, a period around the edge at 15 ns, for the instant
*          at which xs1 takes PD at the falling edge at 10 ns (the clocks stop after the
*          edge at 5 or 15 ns); tpdf = 55 ns
*   exit:  tpdf bisected over 49..59 ns around the edge at 55 ns (the clocks return at 65
*          or 75 ns); tpdr = 15 ns
* Only xs1's falling-edge capture makes PD's timing matter, so the bisection homes in on it,
* 10 steps each (10 ps), with the rising edge the first instant tried.
* A full half period is 5 ns at the pin. The tree's own rise and fall delays differ by
* about 0.1 ns (the ordinary pulse prints as clk_s_nominal_ns), so a pulse of 4.5 ns or
* more is a whole one, and anything the gate cut short would fall below it.

.param tpdr=14n tpdf=55n
.csparam vh={vddd/2}
.csparam vlow={vddd/10}

* ---- device under test
xclk vddd vss clk clk_s clk_e pd pd_bias bf_clk

* ---- supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* ---- CLK_S load: 31 latches' clock inputs (tail MT and reset switches MR1-MR4, each with
* its 6.3 fF of extracted CLK wiring) and the spine, as in clk_decision
xcn vss clk_s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=186 nf=62 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xcp vdd clk_s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=62 nf=124 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
Cw_lat clk_s vss 195f
Cw_clks clk_s vss 80f

* ---- CLK_E load: the clock inverters of the encoder's five output flops (dfrtp_1: nfet
* 0.42/0.15, pfet_hvt 0.64/0.15 each) and 10 fF of wiring; the flops themselves would
* double the run
xen ceb clk_e vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.1 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xep ceb clk_e vddd vddd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=3.2 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
Cw_enc clk_e vss 10f

* ---- clock: bench source through 50 ohm, 100 ps edges
* Two short pulses before the first edge clear bf_clk's PD synchroniser, whose state the
* operating point leaves open.
vck ck ckf pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
vckf ckf 0 pwl(0 0 0.45n 0 0.55n {vddd} 0.95n {vddd} 1.05n 0 1.45n 0 1.55n {vddd} 1.95n {vddd} 2.05n 0)
rck ck clk 50

* ---- PD: the MCU's pin through 50 ohm, 100 ps edges
vpd pds 0 pwl(0 0 {tpdr-50p} 0 {tpdr+50p} {vddd} {tpdf-50p} {vddd} {tpdf+50p} 0)
rpd pds pd 50

.save v(clk_s) v(clk_e) v(pd) v(pd_bias)

.control
set num_threads=1
shell date +%s.%N | dd of=runtime_t0.txt status=none
* Every tran opens a plot of its own, so what outlives a run is kept in variables (set).
set steps = 10
set runs = 24
set smin = 1
set emin = 1
set nominal = 0
set bad = 0
set lo = 9e-9
set hi = 19e-9
set r = 0
* runs: 0, 1 the entry bracket, then its bisection; then the same for the exit
while $r lt $runs
  let ph = 0
  if $r ge $steps + 2
    let ph = 1
  end
  let j = $r - ph*($steps + 2)
  let t = ($lo + $hi)/2
  if j eq 0
    let t = $lo
  end
  if j eq 1
    let t = $hi
  end
  if ph eq 0
    alterparam tpdr = $&t
    alterparam tpdf = 55e-9
  else
    alterparam tpdr = 15e-9
    alterparam tpdf = $&t
  end
  set t = "$&t"
  set ph = "$&ph"
  set j = "$&j"
  reset
  tran 50p 84n
  * every window: edges at 5 + 10 k ns
  let k = 0
  let seen = 0*vector(8)
  while k lt 8
    let t0 = 4.5e-9 + k*10e-9
    let t1 = t0 + 8.5e-9
    meas tran mx max v(clk_s) from=$&t0 to=$&t1
    if mx gt vlow
      let w = 0
      if mx gt vh
        meas tran w trig v(clk_s) val=$&vh td=$&t0 rise=1 targ v(clk_s) val=$&vh td=$&t0 fall=1
      end
      let seen[k] = 1
      if w lt $smin
        set smin = "$&w"
      end
      if ($r eq 0) & (k eq 1)
        set nominal = "$&w"
      end
    end
    meas tran mx max v(clk_e) from=$&t0 to=$&t1
    if mx gt vlow
      let w = 0
      if mx gt vh
        meas tran w trig v(clk_e) val=$&vh td=$&t0 rise=1 targ v(clk_e) val=$&vh td=$&t0 fall=1
      end
      if w lt $emin
        set emin = "$&w"
      end
    end
    let k = k + 1
  end
  * the clocks run before PD, stop while it is high, and are back by the last edge
  let ok = seen[0]*(1 - seen[3])*(1 - seen[4])*(1 - seen[5])*seen[7]
  * bisection: entry stops late (a pulse at 25 ns) after the boundary, exit starts late
  * (no pulse at 65 ns) after it
  let late = seen[2]
  if $ph eq 1
    let late = 1 - seen[6]
  end
  if ($j eq 0) & (late ne 0)
    let ok = 0
  end
  if ($j eq 1) & (late eq 0)
    let ok = 0
  end
  if ok eq 0
    let x = $bad + 1
    set bad = "$&x"
  end
  if $j ge 2
    if late
      set hi = $t
    else
      set lo = $t
    end
  end
  if ($ph eq 0) & ($j eq 0)
    meas tran tbias when v(pd_bias)=$&vh rise=1
    meas tran tlast when v(clk_s)=$&vh td=19n fall=1
    let x = (tbias - tlast)*1e9
    set bias_on = "$&x"
  end
  if ($ph eq 1) & ($j eq 0)
    meas tran toff trig v(pd) val=$&vh td=40n fall=1 targ v(pd_bias) val=$&vh td=40n fall=1
    let x = toff*1e9
    set bias_off = "$&x"
  end
  if $j eq $steps + 1
    let x = ($lo + $hi)/2*1e9
    if $ph eq 0
      set entry = "$&x"
      set lo = 49e-9
      set hi = 59e-9
    else
      set exit = "$&x"
    end
  end
  let x = $r + 1
  set r = "$&x"
end
if $bad eq 0
  let x = $nominal*1e9
  echo "clk_s_nominal_ns = $&x"
  let x = $smin*1e9
  echo "clk_s_min_ns = $&x"
  let x = $emin*1e9
  echo "clk_e_min_ns = $&x"
  echo "entry_boundary_ns = $entry"
  echo "exit_boundary_ns = $exit"
  echo "pd_bias_after_stop_ns = $bias_on"
  echo "pd_bias_release_ns = $bias_off"
  echo "runs = $runs"
else
  echo "error: $bad of $runs runs did not stop, restart or bracket the clocks as expected"
end
shell date +%s.%N | cat - runtime_t0.txt | paste -sd- | bc | xargs printf runtime:\\\\040%.1f\\\\040s\\\\n
.endc
.end
