#!/usr/bin/env python3
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import ramp  # noqa: E402
from measure import codes as cm, model, slices, spice  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.spectrum import sine_fit_sndr_db  # noqa: E402

SAMPLES = 64
CYCLES = 31                      # 31/64 fs, 48.4375 MHz at 100 MS/s
MIDDLE = (slices.LOW + slices.HIGH) / 2
AMPLITUDE = (slices.HIGH - slices.LOW) / 2 * (1 - model.SINE_BACKOFF)
PHASE = 0.1                      # rad at sample 0, so that no sample sits on a tap
FREQUENCY = CYCLES / (SAMPLES * ramp.TCLK)


def vin_at(t):
    return MIDDLE + AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (np.asarray(t) - ramp.t_sample(0)) + PHASE)


def sine_source() -> str:
    """ngspice SIN(VO VA FREQ TD THETA PHASE) with the phase referred to t = 0."""
    degrees = math.degrees(PHASE - 2 * math.pi * FREQUENCY * ramp.t_sample(0)) % 360
    return f"sin({MIDDLE:.6g} {AMPLITUDE:.6g} {FREQUENCY:.9g} 0 0 {degrees:.6f})"


def transistor_codes(work: Path, vddd: float) -> np.ndarray:
    data = spice.read_raw(work / "ramp.raw")
    t = spice.vector(data, "time")
    clk = spice.vector(data, "v(clk)")
    ts = np.array([ramp.t_sample(i) for i in range(SAMPLES)])
    if np.any(spice.sample_at(t, clk, ts + 0.3e-9) < 0.8 * vddd) \
            or np.any(spice.sample_at(t, clk, ts - 0.3e-9) > 0.2 * vddd):
        raise MeasureError("CLK at the pin does not rise at the sampling instants")
    tr = np.array([ramp.t_read(i) for i in range(SAMPLES)])
    bits = np.column_stack([spice.sample_at(t, spice.vector(data, f"v(d{b})"), tr) for b in range(5)])
    return cm.bits_to_codes(bits, vddd)


def main() -> int:
    t_start = time.time()
    env = slices.environment()
    work = Path(env["SIGNOFF_DIR"])
    vddd = float(env.get("SIGNOFF_VDDD", env["SIGNOFF_VDD"]))

    # TRANSISTORS, and beside them the model's blocks at the same corner
    (work / "ramp.sp").write_text(ramp.deck(env, SAMPLES, sine_source(),
                                            "sine-check: 64-sample near-Nyquist sine through binflash"))
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(slices.simulate, env, work / "model")
        with open(work / "ngspice.log", "w") as logf:
            run = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=work, stdout=logf,
                                 stderr=subprocess.STDOUT, timeout=40 * 60)
        log = (work / "ngspice.log").read_text(errors="replace")
        if run.returncode != 0:
            raise MeasureError(f"ngspice exited {run.returncode} (see ngspice.log)")
        spice.check_log(log)
        transistors = transistor_codes(work, vddd)
        params, seconds = blocks.result()

    # MODEL on the same input and instants
    mwork = work / "model"
    slices.write_params(mwork / "slices.txt", params)
    vvp = model.compile_model(mwork)
    modelled, check = model.run(vvp, mwork, mwork / "slices.txt", "sine", SAMPLES, model.seed(env),
                                model.sine_stimulus(MIDDLE, AMPLITUDE, CYCLES, PHASE))
    vin = vin_at([ramp.t_sample(i) for i in range(SAMPLES)])
    ideal = np.clip(np.floor((vin - slices.LOW) / model.LSB), 0, 31).astype(int)

    # TABLE
    corner = env.get("SIGNOFF_CORNER", "?")
    off = transistors != modelled
    sndr = {name: sine_fit_sndr_db(c, CYCLES)
            for name, c in (("transistors", transistors), ("model", modelled), ("ideal", ideal))}
    rows = ["| sample | VIN (V) | transistors | model | ideal |", "|---|---|---|---|---|"]
    rows += [f"| {i} | {vin[i]:.4f} | {transistors[i]} | {modelled[i]} | {ideal[i]} |"
             for i in range(SAMPLES)]
    summary = [
        f"Sine check at {corner}: {SAMPLES} samples of a {FREQUENCY / 1e6:.4f} MHz sine "
        f"({CYCLES}/{SAMPLES} fs), {AMPLITUDE:.4f} V around {MIDDLE:.2f} V, through the whole ADC on "
        "transistors (extracted bf_tap, bf_pre, bf_latch; bf_bias, bf_clk as schematics; the "
        "synthesised encoder) and through the model, no mismatch, slice parameters from its block "
        f"simulations at the same corner. Run: signoff sim benches/sine.toml sine --corner {corner}.",
        "",
        f"- codes that differ: {int(off.sum())} of {SAMPLES}; largest difference "
        f"{int(np.max(np.abs(transistors - modelled)))} LSB",
        f"- sine-fit SNDR: transistors {sndr['transistors']:.2f} dB, model {sndr['model']:.2f} dB, "
        f"ideal quantiser {sndr['ideal']:.2f} dB",
        f"- model encoder check: {check['encode_mismatches']} mismatches in {check['checks']} codes",
        "",
    ]
    (work / "sine_check.md").write_text("\n".join(summary + rows) + "\n")
    with open(work / "sine_check.csv", "w") as f:
        f.write("sample,vin_v,transistors,model,ideal\n")
        for i in range(SAMPLES):
            f.write(f"{i},{vin[i]:.5f},{transistors[i]},{modelled[i]},{ideal[i]}\n")

    print("\n".join(rows))
    print(f"off_codes = {int(off.sum())}")
    print(f"largest_error_lsb = {int(np.max(np.abs(transistors - modelled)))}")
    print(f"sndr_transistors_db = {sndr['transistors']:.3f}")
    print(f"sndr_model_db = {sndr['model']:.3f}")
    print(f"sndr_ideal_db = {sndr['ideal']:.3f}")
    print(f"encode_mismatches = {check['encode_mismatches']}")
    print(f"runtime: blocks {seconds['search'] + seconds['noise']:.0f} s, "
          f"total {time.time() - t_start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.TimeoutExpired, OSError, ValueError) as exc:
        print(f"sine: error: {exc}", file=sys.stderr)
        sys.exit(1)
