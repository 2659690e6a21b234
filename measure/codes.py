"""Static linearity from a code sequence: DNL, missing codes, codes out of order.

A ramp bench gives one code per VIN step of a uniform staircase. The width of
code k is then the number of samples that gave k (histogram method), and
    DNL_k = W_k / mean(W over codes first..last) - 1
normalised to the run's own mean code width, so that a reference drop or gain
error does not read as DNL (the architecture, section Model, and the design
review's R7). Missing codes are codes first..last with no sample; codes out of
order are decreases in the output sequence.
"""
import numpy as np

from .errors import MeasureError

VALID_LO = 0.2   # a logic output read below this share of the supply is a 0
VALID_HI = 0.8   # and above this a 1; between them it is unknown


def bits_to_codes(bits, vsup: float) -> np.ndarray:
    """Logic levels of D bits (rows: samples, columns: LSB first) to integer codes.

    Raises MeasureError if any bit sits between VALID_LO and VALID_HI of the
    supply (a metastable or unsettled output is not read as a code).
    """
    b = np.asarray(bits, dtype=float)
    if b.ndim != 2:
        raise MeasureError("bits must be a 2-D array: samples x bits")
    lo = b < VALID_LO * vsup
    hi = b > VALID_HI * vsup
    bad = ~(lo | hi)
    if bad.any():
        i, j = np.argwhere(bad)[0]
        raise MeasureError(f"{int(bad.sum())} output bits unknown (first: sample {i}, "
                           f"bit {j} at {b[i, j]:.3f} V of {vsup:.2f} V)")
    weights = 1 << np.arange(b.shape[1])
    return (hi.astype(int) * weights).sum(axis=1)


def code_widths(codes, first: int = 1, last: int = 30) -> np.ndarray:
    """Samples per code for codes first..last (index 0 is code 'first')."""
    c = np.asarray(codes, dtype=int)
    return np.array([(c == k).sum() for k in range(first, last + 1)], dtype=float)


def dnl(codes, first: int = 1, last: int = 30) -> np.ndarray:
    """DNL of codes first..last in LSB, normalised to their mean width."""
    w = code_widths(codes, first, last)
    mean = w.mean()
    if mean <= 0:
        raise MeasureError(f"no sample gave a code in {first}..{last}: DNL undefined")
    return w / mean - 1.0


def missing_codes(codes, first: int = 1, last: int = 30) -> list:
    w = code_widths(codes, first, last)
    return [int(first + i) for i in np.flatnonzero(w == 0)]


def out_of_order(codes) -> int:
    """Number of decreases in the output sequence (a rising ramp never steps down)."""
    c = np.asarray(codes, dtype=int)
    return int((np.diff(c) < 0).sum())


def check_uniform(vin, rel: float = 0.01) -> float:
    """The staircase step; raises if VIN does not rise in equal steps within rel."""
    v = np.asarray(vin, dtype=float)
    if v.size < 3:
        raise MeasureError("too few VIN samples")
    d = np.diff(v)
    step = float(np.median(d))
    if step <= 0 or np.any(np.abs(d - step) > rel * step):
        raise MeasureError("VIN is not a uniform rising staircase: the histogram DNL needs one")
    return step


def read_codes_csv(path):
    """(vin, codes) from a ramp's codes.csv: columns sample, vin_v, [vin_pin_v,] code;
    lines starting with '#' are comments."""
    import csv
    from pathlib import Path
    p = Path(path)
    if not p.is_file():
        raise MeasureError(f"{p} is missing")
    rows = [ln for ln in p.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    rd = list(csv.DictReader(rows))
    if not rd or "vin_v" not in rd[0] or "code" not in rd[0]:
        raise MeasureError(f"{p}: no vin_v and code columns")
    try:
        vin = np.array([float(r["vin_v"]) for r in rd])
        code = np.array([int(r["code"]) for r in rd])
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{p}: unparsable row ({exc})") from None
    return vin, code


def ramp_figures(vin, codes, first: int = 1, last: int = 30) -> dict:
    """dnl_max_lsb, code_errors (missing + out of order) and their parts."""
    check_uniform(vin)
    c = np.asarray(codes, dtype=int)
    if c.size != np.asarray(vin).size:
        raise MeasureError(f"{c.size} codes for {np.asarray(vin).size} VIN samples")
    d = dnl(c, first, last)
    miss = missing_codes(c, first, last)
    ooo = out_of_order(c)
    return {
        "dnl_max_lsb": float(np.max(np.abs(d))),
        "code_errors": len(miss) + ooo,
        "missing": miss,
        "out_of_order": ooo,
        "dnl": d,
    }
