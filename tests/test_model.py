import numpy as np
import pytest

from measure import model, slices
from measure.errors import MeasureError

TAPS = 0.90 + 0.02 * np.arange(1, 32)


def ideal(noise=0.0, rise=0.0, fall=0.0, offset=None):
    return slices.SliceParams(tap=TAPS.copy(), offset=np.zeros(31) if offset is None else offset,
                              noise=np.full(31, noise), delay_rise=np.full(31, rise),
                              delay_fall=np.full(31, fall))


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def run(vvp, tmp_path, params, samples, stimulus, seed=1, name="run"):
    f = tmp_path / f"{name}.txt"
    slices.write_params(f, params)
    return model.run(vvp, tmp_path, f, name, samples, seed, stimulus)


def test_ramp_of_an_ideal_converter(vvp, tmp_path):
    levels = model.full_scale_ramp(0.90, 1.54, 256)
    codes, check = run(vvp, tmp_path, ideal(), 256, model.ramp_stimulus(levels[0], levels[1] - levels[0]))
    assert check == {"checks": 256, "encode_mismatches": 0}
    assert np.array_equal(codes, np.clip(np.floor((levels - 0.90) / 0.02), 0, 31).astype(int))
    f = model.ramp_figures(levels, codes)
    assert f["dnl_max_lsb"] == pytest.approx(0.0) and f["missing_codes"] == 0


def test_offset_moves_a_transition_and_makes_a_known_dnl(vvp, tmp_path):
    # slice 10 trips 10 mV high: code 9 half an LSB wider, code 10 half narrower
    off = np.zeros(31)
    off[9] = 0.010
    levels = model.full_scale_ramp(0.90, 1.54, 512)
    codes, _ = run(vvp, tmp_path, ideal(offset=off), 512, model.ramp_stimulus(levels[0], levels[1] - levels[0]))
    f = model.ramp_figures(levels, codes)
    assert f["dnl"][8] == pytest.approx(0.5, abs=0.02) and f["dnl"][9] == pytest.approx(-0.5, abs=0.02)
    # 45 mV high, beyond T12: the majority fix turns the bubble below slice 11 into
    # code 10 up to T12, and code 11 goes missing
    off[9] = 0.045
    codes, check = run(vvp, tmp_path, ideal(offset=off), 512, model.ramp_stimulus(levels[0], levels[1] - levels[0]))
    f = model.ramp_figures(levels, codes)
    assert f["missing"] == [11] and f["missing_codes"] == 1
    assert check["encode_mismatches"] == 0


def test_each_slice_takes_the_sine_at_its_own_instant(vvp, tmp_path):
    n, cycles, rise, fall, phase = 256, 127, 0.3, -0.4, 0.4      # ns, rad
    codes, check = run(vvp, tmp_path, ideal(rise=rise * 1e-9, fall=fall * 1e-9), n,
                       model.sine_stimulus(1.22, 0.3168, cycles, phase))
    assert check["encode_mismatches"] == 0
    f = cycles / (n * 10.0)

    def vin(t):
        return 1.22 + 0.3168 * np.sin(2 * np.pi * f * t + phase)

    t = 10.0 * np.arange(n)
    up = np.cos(2 * np.pi * f * (t + rise) + phase) >= 0
    v = np.where(up, vin(t + rise), vin(t + fall))
    assert np.array_equal(codes, (v[:, None] > TAPS[None, :]).sum(axis=1))
    # the slices' delays swapped: other codes
    swapped, _ = run(vvp, tmp_path, ideal(rise=fall * 1e-9, fall=rise * 1e-9), n,
                     model.sine_stimulus(1.22, 0.3168, cycles, phase))
    assert not np.array_equal(swapped, codes)


def test_noise_follows_the_seed(vvp, tmp_path):
    levels = model.full_scale_ramp(0.90, 1.54, 512)
    stim = model.ramp_stimulus(levels[0], levels[1] - levels[0])
    a, ca = run(vvp, tmp_path, ideal(noise=2e-3), 512, stim, seed=4, name="a")
    b, _ = run(vvp, tmp_path, ideal(noise=2e-3), 512, stim, seed=4, name="b")
    c, _ = run(vvp, tmp_path, ideal(noise=2e-3), 512, stim, seed=5, name="c")
    assert np.array_equal(a, b) and not np.array_equal(a, c)
    # a 2 mV sigma on a 1.25 mV step leaves codes out of order, but the encoder check holds
    assert model.cm.out_of_order(a) > 0 and ca["encode_mismatches"] == 0


def test_garbled_slice_file_stops_the_bench(vvp, tmp_path):
    f = tmp_path / "bad.txt"
    slices.write_params(f, ideal())
    f.write_text(f.read_text().replace("\n17 ", "\nseventeen "))
    with pytest.raises(MeasureError, match="vvp failed"):
        model.run(vvp, tmp_path, f, "bad", 64, 1, model.ramp_stimulus(0.9, 0.01))
    with pytest.raises(MeasureError, match="vvp failed"):
        model.run(vvp, tmp_path, tmp_path / "absent.txt", "absent", 64, 1, model.ramp_stimulus(0.9, 0.01))


def test_missing_codes_count_both_ends():
    levels = model.full_scale_ramp(0.90, 1.54, 64)
    codes = np.clip(np.floor((levels - 0.90) / 0.02), 0, 31).astype(int)
    assert model.ramp_figures(levels, codes)["missing_codes"] == 0
    top = codes.copy()
    top[top == 31] = 30
    assert model.ramp_figures(levels, top)["missing"] == [31]


def test_codes_file_checks(tmp_path):
    p = tmp_path / "c.txt"
    p.write_text("sample code\n0 3\n1 4\n")
    assert list(model.read_codes(p, 2)) == [3, 4]
    with pytest.raises(MeasureError, match="3 samples"):
        model.read_codes(p, 3)
    p.write_text("sample code\n0 3\n1 x\n")
    with pytest.raises(MeasureError, match="unparsable"):
        model.read_codes(p, 2)
    p.write_text("0 3\n1 4\n")
    with pytest.raises(MeasureError, match="header"):
        model.read_codes(p, 2)
    p.write_text("sample code\n0 3\n1 40\n")
    with pytest.raises(MeasureError, match="outside"):
        model.read_codes(p, 2)


def test_seed_from_the_environment():
    assert model.seed({"SIGNOFF_SEED": "3"}) == 3
    assert model.seed({"SIGNOFF_SEED": ""}) == 0
    assert model.seed({}) == 0
