binflash noise: slice input-referred noise at T1, T16 and T31, an estimate from .noise
* Two .noise runs, since ngspice has no periodic noise analysis; KLU breaks .noise, so the
* default solver stays.
*   1) bf_pre at T1, T16 and T31, latch in reset as load: v(OUTP,OUTN) over 1 kHz..10 GHz
*      / gain at 1 MHz, each slice driven from its own input source at its tap
*   2) bf_latch alone, integration phase held, referred to its input
* vn_mv (T16) and vn_taps_mv (worst of the three) = sqrt(pre^2 + latch^2); no figure if the
* ladder's resistors make no noise

.param vt1=0.92 vt16=1.22 vt31=1.52 vcm=0.8
* ---- include: the slice (bf_pre + bf_latch), a level above the leaf cells
.include $ROOT/top/bf_slice.spice

* ---- devices under test first, T16 leading: their mismatch draws stay put
xs16 vdd vddd vss vin16 t16 clk vbn vbp vbs q16 bf_slice
xs1 vdd vddd vss vin1 t1 clk vbn vbp vbs q1 bf_slice
xs31 vdd vddd vss vin31 t31 clk vbn vbp vbs q31 bf_slice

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

* ---- the other 28 taps: one input-device gate each (kit nfet 100/0.15)
* Their full Cox*W*L, more than the real Cgs, makes the ladder's high-frequency impedance read low.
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

* ---- bias: the real bf_bias
xbias vdd vss vbn vbp vbs vss bf_bias

* ---- inputs: a bench source through 50 ohm for each slice, at its tap
vvin1 vs1 0 dc {vt1} ac 1
rvin1 vs1 vin1 50
vvin16 vs16 0 dc {vt16} ac 1
rvin16 vs16 vin16 50
vvin31 vs31 0 dc {vt31} ac 1
rvin31 vs31 vin31 50

* ---- clock: bench source through 50 ohm, 100 ps edges, into a kit clock buffer on VDDD
vck ck 0 dc 0
rck ck cka 50
xckb cka vss vss vddd vddd clk sky130_fd_sc_hd__clkbuf_4


* ---- load of each Q: the encoder's bubble-fix gates (three gate inputs)
xq1a q1 vss vss vddd vddd qb1a sky130_fd_sc_hd__inv_1
xq1b q1 vss vss vddd vddd qb1b sky130_fd_sc_hd__inv_1
xq1c q1 vss vss vddd vddd qb1c sky130_fd_sc_hd__inv_1
xq16a q16 vss vss vddd vddd qb16a sky130_fd_sc_hd__inv_1
xq16b q16 vss vss vddd vddd qb16b sky130_fd_sc_hd__inv_1
xq16c q16 vss vss vddd vddd qb16c sky130_fd_sc_hd__inv_1
xq31a q31 vss vss vddd vddd qb31a sky130_fd_sc_hd__inv_1
xq31b q31 vss vss vddd vddd qb31b sky130_fd_sc_hd__inv_1
xq31c q31 vss vss vddd vddd qb31c sky130_fd_sc_hd__inv_1

* ---- 2) a second latch, alone, for its own noise: CLK held high through a kit buffer,
* ---- inputs from bench sources through 50 ohm at the preamp's output common mode
vlp lps 0 dc {vcm} ac 1
vln lns 0 dc {vcm}
rlp lps lp 50
rln lns ln 50
vckh ckh 0 dc {vddd}
rckh ckh ckha 50
xckh ckha vss vss vddd vddd clkh sky130_fd_sc_hd__clkbuf_4
xlt vdd vddd vss lp ln clkh qt bf_latch
xqt qt vss vss vddd vddd qtb sky130_fd_sc_hd__inv_1
* A DC point cannot hold the integration phase by itself: the balanced latch sits at its
* metastable point, with M1/M2 in triode.
* ---- the integration phase held: DN, DP at VDD - 0.3 V through 0 V current senses; the
* ---- differential current read as a voltage (1 kohm transresistance, measurement only)
vhdn hdn 0 dc {vdd-0.3}
vhdp hdp 0 dc {vdd-0.3}
vsdn xlt.dn hdn dc 0
vsdp xlt.dp hdp dc 0
hsn idn 0 vsdn 1k
hsp idd idn vsdp -1k

.control
set num_threads=1
shell date +%s.%N | dd of=runtime_t0.txt status=none
* control variables (set) carry values across plots; each analysis makes new plots
op
let vt1 = v(t1)
let vt16 = v(t16)
let vt31 = v(t31)
let vc = (v(xs16.outp) + v(xs16.outn))/2
let ru = (v(vrefp) - v(vrefn))/32/(-i(vrefp))
set vt1v = "$&vt1"
set vt16v = "$&vt16"
set vt31v = "$&vt31"
set vcv = "$&vc"
set ruv = "$&ru"
alterparam vt1 = $vt1v
alterparam vt16 = $vt16v
alterparam vt31 = $vt31v
alterparam vcm = $vcv
reset
* -- the ladder's resistors: density at T16 at 1 MHz (index 10), against 4kT R_th,
* --    R_th = (16 R_u + 10 ohm) || (16 R_u + 10 ohm), T = 300 K (the corners' -40..105 C
* --    move the ratio by -12..+12 %)
noise v(t16) vvin16 dec 10 1e5 1e7
setplot noise1
let ntap = onoise_spectrum[10]
let rth = (16*$ruv + 10)/2
let nratio = ntap/sqrt(4*1.380649e-23*300*rth)
set nrv = "$&nratio"
let ok = (nratio gt 0.7) & (nratio lt 1.4)
set okv = "$&ok"
if nratio lt 0.7
  echo "error: the ladder's resistors make no noise in .noise (T16 density ratio $&nratio)"
end
* -- 2) the latch alone at its balanced decision point, referred to its input (its input
* --    common mode is T16's preamplifier's)
noise v(idd) vlp dec 20 1k 10g
setplot noise4
let vnl = inoise_total
set vnlv = "$&vnl"
* -- 1) each preamplifier with its latch as load: 20 points a decade from 1 kHz, so
* --    index 60 is 1 MHz; the n-th analysis writes plots noise(2n-1), spectra, and
* --    noise(2n), totals
set p = 4
set worst = 0
foreach k 16 1 31
  noise v(xs{$k}.outp,xs{$k}.outn) vvin$k dec 20 1k 10g
  let ps = $p + 1
  let pt = $p + 2
  set psv = "$&ps"
  set p = "$&pt"
  setplot noise$psv
  let gsp = onoise_spectrum/inoise_spectrum
  let g1m = gsp[60]
  set gv = "$&g1m"
  setplot noise$p
  let vnp = onoise_total/$gv*1e3
  let vnlm = $vnlv/$gv*1e3
  let vn = sqrt(vnp^2 + vnlm^2)
  let w = $worst
  if vn gt w
    set worst = "$&vn"
  end
  if $k eq 16
    echo "gain_pre = $gv"
    echo "vn_pre_mv = $&vnp"
    echo "vn_latch_mv = $&vnlm"
    echo "tap_noise_ratio = $nrv"
    if $okv
      echo "vn_mv = $&vn"
    end
  else
    echo "gain_pre_t{$k} = $gv"
    echo "vn_pre_t{$k}_mv = $&vnp"
    if $okv
      echo "vn_t{$k}_mv = $&vn"
    end
  end
end
echo "note: vn_mv and vn_taps_mv are estimates from .noise (ngspice has no periodic noise)"
if $okv
  echo "vn_taps_mv = $worst"
end
* -- gain and phase of bf_pre at T16 with the latch as load, for the datasheet
ac dec 20 1e4 2e10
let hd = (v(xs16.outp) - v(xs16.outn))/(v(vin16) - v(t16))
let gain_db = db(hd)
let phase_deg = 180/pi*cph(hd)
set wr_singlescale
set wr_vecnames
wrdata preamp_ac.txt gain_db phase_deg
shell date +%s.%N | cat - runtime_t0.txt | paste -sd- | bc | xargs printf runtime:\\\\040%.1f\\\\040s\\\\n
.endc
.end
