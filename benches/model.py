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
from measure.spectrum import spectrum_dbfs  # noqa: E402


def spreads(p: slices.SliceParams) -> dict:
    return {
        "offset_sigma_mv": float(np.std(p.offset, ddof=1) * 1e3),
        # each direction about its own mean, pooled
        "skew_ps_rms": float(np.sqrt((np.var(p.delay_rise) + np.var(p.delay_fall)) / 2) * 1e12),
        "noise_mv": float(np.sqrt(np.mean(p.noise ** 2)) * 1e3),
    }


def main() -> int:
    t_start = time.time()
    env = slices.environment()
    work = Path(env["SIGNOFF_DIR"])
    seed = model.seed(env)

    # BLOCK SIMULATIONS
    params, seconds = slices.simulate(env, work)
    slices_file = work / "slices.txt"
    slices.write_params(slices_file, params)

    # MODEL: full-scale staircase and near-Nyquist sine
    vvp = model.compile_model(work)
    levels = model.full_scale_ramp(slices.LOW, slices.HIGH, model.RAMP_POINTS)
    ramp_codes, ramp_check = model.run(
        vvp, work, slices_file, "ramp", levels.size, seed,
        model.ramp_stimulus(levels[0], levels[1] - levels[0]))
    middle = (slices.LOW + slices.HIGH) / 2
    amplitude = (slices.HIGH - slices.LOW) / 2 * (1 - model.SINE_BACKOFF)
    sine_codes, sine_check = model.run(
        vvp, work, slices_file, "sine", model.SINE_POINTS, seed,
        model.sine_stimulus(middle, amplitude, model.SINE_CYCLES))
    ramp = model.ramp_figures(levels, ramp_codes)
    sine = model.sine_figures(sine_codes)

    # DATA FOR THE PLOTS
    inl = np.cumsum(ramp["dnl"])
    with open(work / "linearity.csv", "w") as f:
        f.write("code,dnl,inl\n")
        for k in range(30):
            f.write(f"{k + 1},{ramp['dnl'][k]:.5f},{inl[k]:.5f}\n")
    dbfs = spectrum_dbfs(sine_codes)
    with open(work / "spectrum.csv", "w") as f:
        f.write("frequency,dbfs\n")
        for b, v in enumerate(dbfs, start=1):
            f.write(f"{b / (model.SINE_POINTS * slices.TCLK):.6g},{v:.3f}\n")

    print(f"model: corner {env.get('SIGNOFF_CORNER', '?')}, seed {seed}, slices from the block "
          f"simulations in {work}")
    print(" slice    tap (V)  offset (mV)  noise (mV)  rise (ps)  fall (ps)")
    for k in range(slices.SLICES):
        print(f"  {k + 1:4d} {params.tap[k]:10.5f} {params.offset[k] * 1e3:12.3f} "
              f"{params.noise[k] * 1e3:11.3f} {params.delay_rise[k] * 1e12:10.1f} "
              f"{params.delay_fall[k] * 1e12:10.1f}")
    print(f"aperture delay means: rising {np.mean(params.delay_rise) * 1e12:.1f} ps, "
          f"falling {np.mean(params.delay_fall) * 1e12:.1f} ps (from the bench CLK edge)")
    if ramp["missing"]:
        print("missing codes: " + " ".join(str(c) for c in ramp["missing"]))
    print(f"ramp of {levels.size} points, sine of {model.SINE_POINTS} points at "
          f"{model.SINE_CYCLES} cycles, {amplitude:.4f} V around {middle:.2f} V")
    for name, value in spreads(params).items():
        print(f"{name} = {value:.4f}")
    print(f"largest |INL| {np.max(np.abs(inl)):.3f} LSB (codes 1..30, end points)")
    print(f"dnl_max_lsb = {ramp['dnl_max_lsb']:.4f}")
    print(f"missing_codes = {ramp['missing_codes']}")
    print(f"sndr_db = {sine['sndr_db']:.3f}")
    print(f"encode_mismatches = {ramp_check['encode_mismatches'] + sine_check['encode_mismatches']}")
    print(f"runtime: search {seconds['search']:.0f} s, noise {seconds['noise']:.0f} s, "
          f"total {time.time() - t_start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.TimeoutExpired, OSError, ValueError) as exc:
        print(f"model: error: {exc}", file=sys.stderr)
        sys.exit(1)
