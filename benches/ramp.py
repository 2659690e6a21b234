#!/usr/bin/env python3
"""ramp: a 128-sample staircase through the whole ADC on transistors.

Command bench (signoff: command = "python3 benches/ramp.py", cell = the five
leaf cells). It writes ramp.sp into $SIGNOFF_DIR around $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, with top/bf_slice.spice, top/binflash.spice and the
synthesised encoder build/encoder/bf_encoder.spice, runs ngspice once, and reads
the code on D[4:0] for every sample.

Bench (the specification, section The product; the architecture, section Top level):
  VDD, VDDD     from $SIGNOFF_VDD and $SIGNOFF_VDDD, straight to the pins
  VREFP, VREFN  1.54 / 0.90 V, each through 10 ohm (a reference buffer)
  CLK           100 MHz, 0 to VDDD, 100 ps edges, through 50 ohm; rising edge samples
  VIN           128-step staircase, 5 mV a step from 0.9025 V, through 50 ohm with
                100 ps edges; it steps at the falling clock edge and is steady at
                the rising one; about 4 samples a code for codes 1..30
  RST_N         low for the first cycle and a half, then high, through 50 ohm
  D4..D0        10 fF each
Timing: rising CLK edges at 1 ns + m*10 ns; three lead-in cycles, then sample i
at edge m = i + 3. Latency one cycle: sample i's code is on D from edge i+4 to
edge i+5, and is read 0.5 ns before edge i+5.

Prints dnl_max_lsb (largest |DNL| of codes 1..30, normalised to the run's mean
code width over codes 1..30), code_errors (missing codes among 1..30 plus
decreases in the output sequence), power_mw (mean power into VDD, VDDD, VREFP and
VREFN over the 128 sampling cycles) and its runtime; writes codes.csv.
Beside the ramp's ngspice a second one simulates the model's blocks at the same
corner with no mismatch (measure/slices.py, in model/); the model then converts
the same 128 VIN values in Icarus, and model_gap_lsb is the difference of the two
dnl_max_lsb. The model's codes go to model_codes.csv.
Exits non-zero when ngspice fails, a vector is missing or a figure can't be
computed: it never prints a figure it did not compute.
"""
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure.errors import MeasureError  # noqa: E402
from measure import spice, codes as cm, model, slices  # noqa: E402
from measure.kit import KIT_HD, hd_cells  # noqa: E402

# --- stimulus -------------------------------------------------------------
N_SAMPLES = 128
N_LEAD = 3              # cycles before the first sample (bias and latches settle, reset)
TCLK = 10e-9            # 100 MS/s
T_RISE0 = 1e-9          # 50% point of the first rising CLK edge
T_EDGE = 100e-12        # every bench edge
VSTART = 0.9025         # 17.5 mV below T1 = 0.92 V: four samples of code 0
VSTEP = 5e-3            # 4 samples a 20 mV code
VREFP = 1.54
VREFN = 0.90
R_REF = 10.0
R_SRC = 50.0
C_LOAD_D = 10e-15
READ_BEFORE = 0.5e-9    # read D this long before edge i+5
T_RST = 16e-9           # RST_N rises here (mid-cycle, between edges)


def t_sample(i):
    """50% point of the rising CLK edge that takes sample i."""
    return T_RISE0 + (N_LEAD + i) * TCLK


def t_read(i):
    """Instant D is read for sample i (latency one cycle, just before edge i+2)."""
    return t_sample(i + 2) - READ_BEFORE


def vin_levels():
    return VSTART + VSTEP * np.arange(N_SAMPLES)


def pwl_vin():
    """PWL of the VIN source: level i from the falling edge before sample i."""
    lv = vin_levels()
    pts = [(0.0, lv[0])]
    for i in range(1, N_SAMPLES):
        tc = t_sample(i) - TCLK / 2           # falling edge's 50% point
        pts.append((tc - T_EDGE / 2, lv[i - 1]))
        pts.append((tc + T_EDGE / 2, lv[i]))
    return " ".join(f"{t * 1e9:.4f}n {v:.5f}" for t, v in pts)


def deck(env, samples=N_SAMPLES, vin=None,
         title="ramp: 128-sample staircase through binflash on transistors") -> str:
    """The whole ADC for samples conversions; vin is the VIN source's waveform
    (the staircase when None)."""
    header = env["SIGNOFF_HEADER"]
    netlist = env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    vddd = float(env.get("SIGNOFF_VDDD", vdd))
    pdk = env.get("PDK_ROOT", "/opt/pdk")
    inc = [f".include {header}", f".include {netlist}"]
    # the kit's standard cells that the encoder, bf_clk or the latches use and the
    # signoff netlist does not define, copied once from the kit's SPICE
    enc = ROOT / "build/encoder/bf_encoder.spice"
    if not enc.is_file():
        raise MeasureError("build/encoder/bf_encoder.spice is missing (make encoder)")
    cells = hd_cells(netlist, [enc.read_text()], Path(pdk) / KIT_HD,
                     Path(env["SIGNOFF_DIR"]) / "hd_cells.spice")
    inc.append(f".include {cells}")
    for f in ("top/bf_ladder.spice", "top/bf_slice.spice", "top/binflash.spice", "build/encoder/bf_encoder.spice"):
        p = ROOT / f
        if not p.is_file():
            raise MeasureError(f"{f} is missing (make encoder / the slice's author)")
        inc.append(f".include {p}")
    t_end = t_read(samples - 1) + READ_BEFORE
    if vin is None:
        vin = f"pwl({pwl_vin()})"
    half = TCLK / 2
    clk = (f"pulse(0 {vddd} {(T_RISE0 - T_EDGE / 2) * 1e9:.4f}n {T_EDGE * 1e12:.0f}p "
           f"{T_EDGE * 1e12:.0f}p {(half - T_EDGE) * 1e9:.4f}n {TCLK * 1e9:.4f}n)")
    rst = (f"pwl(0 0 {(T_RST - T_EDGE / 2) * 1e9:.4f}n 0 "
           f"{(T_RST + T_EDGE / 2) * 1e9:.4f}n {vddd})")
    return f"""* {title} (generated by benches/{Path(sys.argv[0]).name})
{chr(10).join(inc)}

* ---- supplies and references (VREFP/VREFN each behind 10 ohm)
.param vdd={vdd} vddd={vddd}
Vvdd  vdd  0 {vdd}
Vvddd vddd 0 {vddd}
Vrefp refp_s 0 {VREFP}
Rrefp refp_s vrefp {R_REF}
Vrefn refn_s 0 {VREFN}
Rrefn refn_s vrefn {R_REF}

* ---- stimulus: clock, input staircase, reset, each through 50 ohm
Vclk  clk_s 0 {clk}
Rclk  clk_s clk {R_SRC}
Vvin  vin_s 0 {vin}
Rvin  vin_s vin {R_SRC}
Vrst  rst_s 0 {rst}
Rrst  rst_s rst_n {R_SRC}

* ---- the ADC
xdut vdd vddd 0 vin vrefp vrefn clk rst_n d4 d3 d2 d1 d0 binflash

* ---- loads: 10 fF on each D
Cd4 d4 0 {C_LOAD_D}
Cd3 d3 0 {C_LOAD_D}
Cd2 d2 0 {C_LOAD_D}
Cd1 d1 0 {C_LOAD_D}
Cd0 d0 0 {C_LOAD_D}

.options klu
.save v(d4) v(d3) v(d2) v(d1) v(d0) v(clk) v(vin) v(vrefp) v(vrefn)
+ i(Vvdd) i(Vvddd) i(Vrefp) i(Vrefn)

.control
set num_threads=1
set filetype=ascii
tran 100p {t_end * 1e9:.3f}n
write ramp.raw v(d4) v(d3) v(d2) v(d1) v(d0) v(clk) v(vin) v(vrefp) v(vrefn) i(Vvdd) i(Vvddd) i(Vrefp) i(Vrefn)
.endc
.end
"""


def analyse(work: Path, vdd: float, vddd: float) -> dict:
    data = spice.read_raw(work / "ramp.raw")
    t = spice.vector(data, "time")
    # the clock reached the pin where the bench put it
    clk = spice.vector(data, "v(clk)")
    ts = np.array([t_sample(i) for i in range(N_SAMPLES)])
    up = spice.sample_at(t, clk, ts + 0.3e-9)
    dn = spice.sample_at(t, clk, ts - 0.3e-9)
    if np.any(up < 0.8 * vddd) or np.any(dn > 0.2 * vddd):
        raise MeasureError("CLK at the pin does not rise at the sampling instants")
    tr = np.array([t_read(i) for i in range(N_SAMPLES)])
    bits = np.column_stack([spice.sample_at(t, spice.vector(data, f"v(d{b})"), tr)
                            for b in range(5)])
    code = cm.bits_to_codes(bits, vddd)
    vin = vin_levels()
    vin_pin = spice.sample_at(t, spice.vector(data, "v(vin)"), ts)
    figs = cm.ramp_figures(vin, code, 1, 30)

    t0, t1 = t_sample(0), t_sample(N_SAMPLES)
    p = (vdd * -spice.vector(data, "i(vvdd)")
         + vddd * -spice.vector(data, "i(vvddd)")
         + spice.vector(data, "v(vrefp)") * -spice.vector(data, "i(vrefp)")
         + spice.vector(data, "v(vrefn)") * -spice.vector(data, "i(vrefn)"))
    figs["power_mw"] = spice.mean_over(t, p, t0, t1) * 1e3
    figs["power_vdd_mw"] = spice.mean_over(t, vdd * -spice.vector(data, "i(vvdd)"), t0, t1) * 1e3
    figs["power_vddd_mw"] = spice.mean_over(t, vddd * -spice.vector(data, "i(vvddd)"), t0, t1) * 1e3
    if not np.isfinite(figs["power_mw"]) or figs["power_mw"] <= 0:
        raise MeasureError(f"power from the supplies is {figs['power_mw']} mW: not a valid run")

    with open(work / "codes.csv", "w") as f:
        f.write("sample,vin_v,vin_pin_v,code\n")
        for i in range(N_SAMPLES):
            f.write(f"{i},{vin[i]:.5f},{vin_pin[i]:.5f},{code[i]}\n")
    return figs


def model_ramp(env, work: Path, params, vin) -> dict:
    """The model, no mismatch, on the transistor ramp's VIN values; writes model_codes.csv."""
    if (slices.LOW, slices.HIGH) != (VREFN, VREFP):
        raise MeasureError("the model's blocks and the ramp drive other ladder ends")
    slices_file = work / "slices.txt"
    slices.write_params(slices_file, params)
    vvp = model.compile_model(work)
    codes, check = model.run(vvp, work, slices_file, "ramp", N_SAMPLES, model.seed(env),
                             model.ramp_stimulus(VSTART, VSTEP))
    if check["encode_mismatches"]:
        raise MeasureError(f"the model's encoder check failed on {check['encode_mismatches']} codes")
    with open(work.parent / "model_codes.csv", "w") as f:
        f.write("sample,vin_v,code\n")
        for i in range(N_SAMPLES):
            f.write(f"{i},{vin[i]:.5f},{codes[i]}\n")
    return cm.ramp_figures(vin, codes)


def main() -> int:
    t_start = time.time()
    env = dict(os.environ)
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if k not in env:
            print(f"error: {k} is not set (run through signoff sim/run)", file=sys.stderr)
            return 2
    work = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    vddd = float(env.get("SIGNOFF_VDDD", vdd))
    try:
        (work / "ramp.sp").write_text(deck(env))
        with ThreadPoolExecutor(max_workers=1) as pool:
            blocks = pool.submit(slices.simulate, env, work / "model")
            with open(work / "ngspice.log", "w") as logf:
                run = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=work, stdout=logf,
                                     stderr=subprocess.STDOUT, timeout=40 * 60)
            log = (work / "ngspice.log").read_text(errors="replace")
            if run.returncode != 0:
                raise MeasureError(f"ngspice exited {run.returncode} (see ngspice.log)")
            spice.check_log(log)
            figs = analyse(work, vdd, vddd)
            params, seconds = blocks.result()
        mfigs = model_ramp(env, work / "model", params, vin_levels())
    except (MeasureError, subprocess.TimeoutExpired, OSError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    if figs["missing"]:
        print("missing codes: " + " ".join(str(c) for c in figs["missing"]))
    print(f"out of order: {figs['out_of_order']}")
    print(f"dnl_max_lsb = {figs['dnl_max_lsb']:.4f}")
    print(f"code_errors = {figs['code_errors']}")
    print(f"power_mw = {figs['power_mw']:.4f}")
    print(f"power by pin: VDD {figs['power_vdd_mw']:.3f} mW, VDDD {figs['power_vddd_mw']:.3f} mW, "
          f"references {figs['power_mw'] - figs['power_vdd_mw'] - figs['power_vddd_mw']:.3f} mW")
    print(f"model, no mismatch, same VIN: dnl_max_lsb {mfigs['dnl_max_lsb']:.4f}, "
          f"missing {mfigs['missing'] or 'none'}, out of order {mfigs['out_of_order']}; "
          f"blocks {seconds['search'] + seconds['noise']:.0f} s beside the ramp")
    print(f"model_gap_lsb = {abs(mfigs['dnl_max_lsb'] - figs['dnl_max_lsb']):.4f}")
    print(f"runtime: {time.time() - t_start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
