import numpy as np
import pytest

from measure.errors import MeasureError
from measure.spectrum import sine_fit_sndr_db, sndr_db

N, CYCLES = 4096, 2047


def quantised_sine(bits, amplitude=0.99, cycles=CYCLES, n=N):
    levels = 2 ** bits
    x = (levels / 2) * (1 + amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n + 0.3))
    return np.clip(np.floor(x), 0, levels - 1)


def test_ideal_five_bit_quantiser():
    # 6.02 N + 1.76 dB at full scale, less 0.09 dB for the 1 % backoff
    assert sndr_db(quantised_sine(5), CYCLES) == pytest.approx(6.02 * 5 + 1.76 - 0.09, abs=0.4)


def test_one_bit_less_is_six_db_less():
    d = sndr_db(quantised_sine(5), CYCLES) - sndr_db(quantised_sine(4), CYCLES)
    assert d == pytest.approx(6.02, abs=0.6)


def test_added_noise_of_known_power():
    # a sine of amplitude 10 and white noise of rms 1: 10 log10(50) = 17.0 dB
    rng = np.random.default_rng(3)
    x = 10 * np.sin(2 * np.pi * 1001 * np.arange(N) / N) + rng.normal(0, 1, N)
    assert sndr_db(x, 1001) == pytest.approx(17.0, abs=0.2)


def test_wrong_or_incoherent_cycles_fail():
    x = quantised_sine(5)
    with pytest.raises(MeasureError, match="not the largest"):
        sndr_db(x, 2045)
    with pytest.raises(MeasureError, match="coherent"):
        sndr_db(x, 2048)
    with pytest.raises(MeasureError, match="coherent"):
        sndr_db(quantised_sine(5, cycles=1024), 1024)


def test_garbled_record_fails():
    x = quantised_sine(5)
    x[10] = np.nan
    with pytest.raises(MeasureError, match="not numbers"):
        sndr_db(x, CYCLES)
    with pytest.raises(MeasureError, match="too short"):
        sndr_db(x[:8], 3)


def test_sine_fit_matches_the_fft_and_a_known_noise():
    x = quantised_sine(5)
    assert sine_fit_sndr_db(x, CYCLES) == pytest.approx(sndr_db(x, CYCLES), abs=0.05)
    rng = np.random.default_rng(5)
    noise = rng.normal(0, 1, 64)
    sine = 3.0 + 10 * np.cos(2 * np.pi * 31 * np.arange(64) / 64 + 1.0)
    # amplitude 10 over noise of rms 1: 17 dB, within what 64 draws allow
    assert sine_fit_sndr_db(sine + noise, 31) == pytest.approx(17.0, abs=1.5)
    # twice the noise: 6 dB less
    d = sine_fit_sndr_db(sine + noise, 31) - sine_fit_sndr_db(sine + 2 * noise, 31)
    assert d == pytest.approx(6.02, abs=0.1)


def test_sine_fit_refuses_bad_records():
    y = 10 * np.cos(2 * np.pi * 31 * np.arange(64) / 64) + np.random.default_rng(1).normal(0, 1, 64)
    with pytest.raises(MeasureError, match="Nyquist"):
        sine_fit_sndr_db(y, 40)
    y[3] = np.inf
    with pytest.raises(MeasureError, match="not numbers"):
        sine_fit_sndr_db(y, 31)


def test_spectrum_in_dbfs():
    from measure.spectrum import spectrum_dbfs
    x = 16 * np.sin(2 * np.pi * 101 * np.arange(1024) / 1024)
    s = spectrum_dbfs(x)
    assert s.size == 512 and s[100] == pytest.approx(0.0, abs=1e-9)
    # half the amplitude: -6 dB; the other bins hold nothing
    assert spectrum_dbfs(x / 2)[100] == pytest.approx(-6.02, abs=0.01)
    assert np.max(np.delete(s, 100)) < -200
    with pytest.raises(MeasureError):
        spectrum_dbfs(x[:8])
