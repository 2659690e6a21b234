"""Reading ngspice output: ASCII rawfiles, wrdata tables, logs and printed figures.

Every reader raises MeasureError with the reason when a file is missing, cut
short or lacks a vector; nothing here returns a default in place of a value.
"""
import re
import subprocess
from pathlib import Path

import numpy as np

from .errors import MeasureError

# ngspice lines that void a run (a deck that ran with one of these is not trusted)
_FATAL = (
    re.compile(r"^\s*error\b", re.I | re.M),
    re.compile(r"\bfatal\b", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown subckt", re.I),
)


def check_log(text: str) -> None:
    """Raise if an ngspice log shows an error that voids the run."""
    for pat in _FATAL:
        m = pat.search(text)
        if m:
            line = text[text.rfind("\n", 0, m.start()) + 1: text.find("\n", m.end())]
            raise MeasureError(f"ngspice failed: {line.strip()[:300]}")


def run_deck(work: Path, name: str, text: str, timeout: float) -> str:
    """ngspice -b on work/name.sp; the log, or MeasureError on any failure."""
    (work / f"{name}.sp").write_text(text)
    with open(work / f"{name}.log", "w") as f:
        p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=f,
                           stderr=subprocess.STDOUT, timeout=timeout)
    log = (work / f"{name}.log").read_text(errors="replace")
    if p.returncode != 0:
        raise MeasureError(f"ngspice exited {p.returncode} on {name}.sp (see {work / name}.log)")
    check_log(log)
    return log


def read_raw(path) -> dict:
    """Read an ngspice ASCII rawfile (set filetype=ascii; write FILE ...).

    Returns {vector name (lower case): numpy array}. Complex data gives complex
    arrays. Raises MeasureError if the file is missing, binary or cut short.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"rawfile {path} is missing (did the simulation run?)")
    lines = path.read_text(errors="replace").splitlines()
    nvars = npoints = None
    names = []
    complex_data = False
    i = 0
    while i < len(lines):
        line = lines[i]
        key, _, val = line.partition(":")
        k = key.strip().lower()
        if k == "flags":
            complex_data = "complex" in val.lower()
        elif k == "no. variables":
            nvars = int(val)
        elif k == "no. points":
            npoints = int(val)
        elif k == "variables":
            if nvars is None:
                raise MeasureError(f"{path}: 'Variables' before 'No. Variables'")
            for j in range(nvars):
                f = lines[i + 1 + j].split()
                names.append(f[1].lower())
            i += nvars
        elif k == "binary":
            raise MeasureError(f"{path} is a binary rawfile: write it with 'set filetype=ascii'")
        elif k == "values":
            i += 1
            break
        i += 1
    else:
        raise MeasureError(f"{path}: no 'Values:' section (rawfile cut short or empty)")
    if not names or npoints is None:
        raise MeasureError(f"{path}: header incomplete")
    toks = " ".join(lines[i:]).split()
    # each point: index, then nvars values (the first value shares the index's line)
    per = nvars + 1
    if len(toks) < per * npoints:
        raise MeasureError(f"{path}: {len(toks) // per} of {npoints} points present (cut short)")
    data = {}
    arr = np.array(toks[: per * npoints], dtype=object).reshape(npoints, per)[:, 1:]
    for j, n in enumerate(names):
        col = arr[:, j]
        if complex_data:
            data[n] = np.array([complex(*map(float, c.split(","))) for c in col])
        else:
            data[n] = col.astype(float)
    return data


def vector(data: dict, name: str) -> np.ndarray:
    """One vector by name (case-insensitive, v(x) or x both accepted)."""
    n = name.lower()
    for cand in (n, f"v({n})", n[2:-1] if n.startswith("v(") and n.endswith(")") else None):
        if cand and cand in data:
            return data[cand]
    raise MeasureError(f"vector '{name}' is missing from the simulation output "
                       f"(have: {', '.join(sorted(data)[:20])})")


def read_wrdata(path, names) -> dict:
    """Read an ngspice wrdata table (x y pairs for each vector, same x).

    names: the vectors in the order given to wrdata. Returns {'time': x, name: y}.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"wrdata file {path} is missing (did the simulation run?)")
    try:
        tab = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"{path}: unparsable ({exc})") from None
    if tab.shape[0] == 0 or tab.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {tab.shape[1]} columns, expected {2 * len(names)}")
    out = {"time": tab[:, 0]}
    for j, n in enumerate(names):
        out[n.lower()] = tab[:, 2 * j + 1]
    return out


_FIG = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def parse_figures(text: str) -> dict:
    """All 'name = number' lines of a bench's output, as floats."""
    out = {}
    for name, val in _FIG.findall(text):
        out[name] = float(val)
    return out


def require(figs: dict, names) -> dict:
    """The figures named, each present once and finite, or MeasureError."""
    out = {}
    for n in names:
        if n not in figs:
            raise MeasureError(f"figure '{n}' is missing")
        v = figs[n]
        if not np.isfinite(v):
            raise MeasureError(f"figure '{n}' is not a number ({v})")
        out[n] = v
    return out


def sample_at(t: np.ndarray, y: np.ndarray, at) -> np.ndarray:
    """Linear interpolation of y(t) at the times 'at'; raises outside the run."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if t.size < 2 or at.min() < t[0] or at.max() > t[-1]:
        raise MeasureError(f"sample times {at.min():.3e}..{at.max():.3e} s lie outside "
                           f"the run {t[0]:.3e}..{t[-1]:.3e} s")
    return np.interp(at, t, y)


def mean_over(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Time average of y over [t0, t1] (trapezoids on the simulator's own steps)."""
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0:.3e}..{t1:.3e} s lies outside the run")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    yy = np.interp(grid, t, y)
    return float(np.trapezoid(yy, grid) / (t1 - t0)) if hasattr(np, "trapezoid") \
        else float(np.trapz(yy, grid) / (t1 - t0))
