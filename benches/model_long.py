#!/usr/bin/env python3
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import model, slices  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

RAMP_POINTS = 16384
# odd, so prime to 4096: 0.4 to 49.98 MHz at 100 MS/s
CYCLES = (17, 293, 587, 877, 1171, 1463, 1757, 2047)


def commit() -> str:
    p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return (p.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


def main() -> int:
    t_start = time.time()
    env = slices.environment()
    work = Path(env["SIGNOFF_DIR"])
    corner = env.get("SIGNOFF_CORNER", "?")
    seed = model.seed(env)

    params, seconds = slices.simulate(env, work)
    slices.write_params(work / "slices.txt", params)
    vvp = model.compile_model(work)

    # RAMP: DNL and INL from the histogram
    levels = model.full_scale_ramp(slices.LOW, slices.HIGH, RAMP_POINTS)
    codes, check = model.run(vvp, work, work / "slices.txt", "ramp", RAMP_POINTS, seed,
                             model.ramp_stimulus(levels[0], levels[1] - levels[0]))
    ramp = model.ramp_figures(levels, codes)
    inl = np.cumsum(ramp["dnl"])
    mismatches = check["encode_mismatches"]

    # SNDR AGAINST FREQUENCY
    middle = (slices.LOW + slices.HIGH) / 2
    amplitude = (slices.HIGH - slices.LOW) / 2 * (1 - model.SINE_BACKOFF)
    sndr = {}
    for cycles in CYCLES:
        c, check = model.run(vvp, work, work / "slices.txt", f"sine_{cycles}", model.SINE_POINTS, seed,
                             model.sine_stimulus(middle, amplitude, cycles))
        sndr[cycles] = model.sine_figures(c, cycles)["sndr_db"]
        mismatches += check["encode_mismatches"]

    run = (f"signoff sim benches/model_long.toml model_long --corner {corner} --samples 0 "
           f"(commit {commit()}): model, no mismatch, noise seed {seed}, slice parameters from "
           "block simulations on the extracted bf_tap, bf_pre and bf_latch with bf_bias and "
           "bf_clk as schematics")
    lines = [f"## Model at {corner}", "", f"Run: {run}.", "",
             f"- {RAMP_POINTS}-point full-scale ramp: largest |DNL| {ramp['dnl_max_lsb']:.3f} LSB, "
             f"largest |INL| {np.max(np.abs(inl)):.3f} LSB (codes 1..30, end points), "
             f"missing codes {ramp['missing'] or 'none'}",
             f"- encoder check: {mismatches} mismatches", "",
             "| code | DNL (LSB) | INL (LSB) |", "|---|---|---|"]
    lines += [f"| {k + 1} | {ramp['dnl'][k]:+.3f} | {inl[k]:+.3f} |" for k in range(30)]
    lines += ["", f"SNDR of a {model.SINE_POINTS}-point coherent sine, {amplitude:.4f} V around "
              f"{middle:.2f} V:", "", "| cycles | input (MHz) | SNDR (dB) | ENOB (bits) |", "|---|---|---|---|"]
    lines += [f"| {c} | {c / model.SINE_POINTS * 100:.3f} | {s:.2f} | {(s - 1.76) / 6.02:.2f} |"
              for c, s in sndr.items()]
    (work / "model_long.md").write_text("\n".join(lines) + "\n")
    with open(work / "model_long.csv", "w") as f:
        f.write("corner,cycles,input_mhz,sndr_db\n")
        for c, s in sndr.items():
            f.write(f"{corner},{c},{c / model.SINE_POINTS * 100:.4f},{s:.3f}\n")

    print("\n".join(lines))
    print(f"dnl_max_lsb = {ramp['dnl_max_lsb']:.4f}")
    print(f"inl_max_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"missing_codes = {ramp['missing_codes']}")
    print(f"sndr_db = {sndr[CYCLES[-1]]:.3f}")
    print(f"encode_mismatches = {mismatches}")
    print(f"runtime: blocks {seconds['search'] + seconds['noise']:.0f} s, total {time.time() - t_start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.TimeoutExpired, OSError, ValueError) as exc:
        print(f"model_long: error: {exc}", file=sys.stderr)
        sys.exit(1)
