import math

import numpy as np

from .errors import MeasureError


def sndr_db(codes, cycles: int) -> float:
    """SNDR of a coherent record: the signal bin against every other bin but DC,
    no window. cycles must be prime to the record length and below half of it."""
    c = np.asarray(codes, dtype=float)
    n = c.size
    if c.ndim != 1 or n < 16:
        raise MeasureError(f"a record of {n} codes is too short for an FFT")
    if not np.all(np.isfinite(c)):
        raise MeasureError("the record holds values that are not numbers")
    if not 0 < cycles < n / 2 or math.gcd(int(cycles), n) != 1:
        raise MeasureError(f"{cycles} cycles in {n} points is not a coherent record")
    power = np.abs(np.fft.rfft(c - c.mean())) ** 2
    # one-sided: every bin but DC and Nyquist stands for two
    weight = np.full(power.size, 2.0)
    weight[0] = 0.0
    if n % 2 == 0:
        weight[-1] = 1.0
    power *= weight
    signal = power[cycles]
    if signal <= 0 or np.argmax(power) != cycles:
        raise MeasureError(f"bin {cycles} is not the largest: no sine of {cycles} cycles in the record")
    return float(10 * np.log10(signal / (power.sum() - signal)))


def sine_fit_sndr_db(codes, cycles: int) -> float:
    """SNDR against a least-squares sine of the known frequency (amplitude, phase
    and offset fitted): signal power over the residual's."""
    c = np.asarray(codes, dtype=float)
    n = c.size
    if c.ndim != 1 or n < 8 or not np.all(np.isfinite(c)):
        raise MeasureError(f"a record of {n} values, or values that are not numbers, cannot be fitted")
    if not 0 < cycles < n / 2:
        raise MeasureError(f"{cycles} cycles in {n} points lies beyond Nyquist")
    w = 2 * np.pi * cycles * np.arange(n) / n
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones(n)])
    coef, *_ = np.linalg.lstsq(basis, c, rcond=None)
    residual = c - basis @ coef
    signal = (coef[0] ** 2 + coef[1] ** 2) / 2
    error = np.mean(residual ** 2)
    if signal <= 0 or error <= 0:
        raise MeasureError("no sine, or a perfect one: the fit gives no SNDR")
    return float(10 * np.log10(signal / error))


def spectrum_dbfs(codes, full_scale: float = 32.0) -> np.ndarray:
    """Power of bins 1..N/2 of a windowless FFT in dB against a sine that spans
    full_scale codes peak to peak."""
    c = np.asarray(codes, dtype=float)
    n = c.size
    if c.ndim != 1 or n < 16 or not np.all(np.isfinite(c)):
        raise MeasureError(f"a record of {n} values, or values that are not numbers: no spectrum")
    power = 2 * np.abs(np.fft.rfft(c - c.mean())[1:]) ** 2 / n ** 2
    if n % 2 == 0:
        power[-1] /= 2
    reference = (full_scale / 2) ** 2 / 2
    return 10 * np.log10(np.maximum(power, 1e-30) / reference)
