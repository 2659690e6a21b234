import os
import subprocess
from pathlib import Path

import numpy as np

from . import codes as cm
from .errors import MeasureError
from .logic import parse_figures
from .spectrum import sndr_db

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/bf_encoder.sv", "model/bf_input.sv", "model/bf_model.sv", "model/bf_model_tb.sv")
BENCH_FIGURES = ("checks", "encode_mismatches")
RAMP_POINTS = 2048
SINE_POINTS = 4096
SINE_CYCLES = 2047
LSB = 0.02
SINE_BACKOFF = 0.01             # amplitude just under full scale


def seed(env=os.environ) -> int:
    """The bench's seed; runs without mismatch samples have none and take 0."""
    s = env.get("SIGNOFF_SEED", "")
    return int(s) if s.strip() else 0


def compile_model(work) -> Path:
    work = Path(work)
    vvp = work / "model.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(ROOT / f) for f in SOURCES],
                       capture_output=True, text=True, timeout=300)
    (work / "iverilog.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not vvp.is_file():
        raise MeasureError(f"iverilog failed ({p.returncode}): {p.stderr.strip()[:500]}")
    return vvp


def read_codes(path, samples: int) -> np.ndarray:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing (the model wrote no codes)")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split() != ["sample", "code"]:
        raise MeasureError(f"{path}: no 'sample code' header")
    try:
        rows = [[int(x) for x in ln.split()] for ln in lines[1:] if ln.strip()]
    except ValueError as exc:
        raise MeasureError(f"{path}: unparsable row ({exc})") from None
    if len(rows) != samples or any(len(r) != 2 for r in rows):
        raise MeasureError(f"{path}: {len(rows)} codes for {samples} samples")
    a = np.array(rows)
    if list(a[:, 0]) != list(range(samples)) or a[:, 1].min() < 0 or a[:, 1].max() > 31:
        raise MeasureError(f"{path}: samples out of order or codes outside 0..31")
    return a[:, 1]


def run(vvp, work, slices_file, name: str, samples: int, seed_value: int, stimulus) -> tuple:
    """One model run; stimulus is a list of plusargs (+ramp ... or +sine ...).
    Returns (codes, {checks, encode_mismatches}); the run's self-check must have
    compared every sample."""
    work = Path(work)
    codes_file = work / f"{name}_codes.txt"
    if codes_file.exists():
        codes_file.unlink()
    args = ["vvp", "-n", str(vvp), f"+slices={slices_file}", f"+codes={codes_file}",
            f"+samples={samples}", f"+seed={seed_value}"] + list(stimulus)
    p = subprocess.run(args, capture_output=True, text=True, timeout=900, cwd=work)
    (work / f"{name}.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise MeasureError(f"vvp failed on {name} ({p.returncode}): {(p.stdout + p.stderr).strip()[-500:]}")
    figs = parse_figures(p.stdout, BENCH_FIGURES)
    if figs["checks"] != samples:
        raise MeasureError(f"{name}: the self-check compared {figs['checks']} of {samples} codes")
    return read_codes(codes_file, samples), figs


def ramp_stimulus(v_start: float, v_step: float) -> list:
    return ["+ramp", f"+vstart={v_start:.9g}", f"+vstep={v_step:.9g}"]


def sine_stimulus(middle: float, amplitude: float, cycles: int, phase: float = 0.0) -> list:
    """A coherent sine: cycles periods over the record, phase (rad) at sample 0."""
    return ["+sine", f"+middle={middle:.9g}", f"+amplitude={amplitude:.9g}", f"+cycles={cycles}",
            f"+phase={phase:.9g}"]


def full_scale_ramp(low: float, high: float, points: int) -> np.ndarray:
    """Levels at the middle of each of points equal steps from low to high."""
    step = (high - low) / points
    return low + step * (np.arange(points) + 0.5)


def ramp_figures(levels, codes) -> dict:
    """dnl_max_lsb over codes 1..30 (normalised to their mean width) and
    missing_codes over 0..31 of a full-scale staircase."""
    f = cm.ramp_figures(levels, codes, 1, 30)
    missing = cm.missing_codes(codes, 0, 31)
    return {"dnl_max_lsb": f["dnl_max_lsb"], "missing_codes": len(missing), "missing": missing,
            "dnl": f["dnl"]}


def sine_figures(codes, cycles: int = SINE_CYCLES) -> dict:
    return {"sndr_db": sndr_db(codes, cycles)}
