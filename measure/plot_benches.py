"""Datasheet plots of the bench waveforms that the decks write with wrdata."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.errors import MeasureError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

SIZE = (8, 5)
DPI = 100


def window_mean(t, y, start, stop):
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return y[inside].mean()


def save(fig, png):
    fig.tight_layout()
    fig.savefig(png, dpi=DPI)
    plt.close(fig)


def preamp_ac(data, png, title):
    d = read_wrdata(data, ["gain_db", "phase_deg"], "frequency")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.semilogx(d["frequency"], d["gain_db"])
    top.set_ylabel("gain (dB)")
    top.set_title(title, fontsize=10)
    bottom.semilogx(d["frequency"], d["phase_deg"])
    bottom.set_ylabel("phase (degrees)")
    bottom.set_xlabel("frequency (Hz)")
    for ax in (top, bottom):
        ax.grid(alpha=0.3, which="both")
    save(fig, png)


def reg_step(data, png, title):
    d = read_wrdata(data, ["a_diff", "a_cm", "in_diff"], "time")
    t = d["time"]
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    diff = (t >= 4e-9) & (t <= 15e-9)
    for name, label in (("in_diff", "VIN - INN"), ("a_diff", "A - AB")):
        y = d[name] - window_mean(t, d[name], 3e-9, 5e-9)
        left.plot(t[diff] * 1e9, y[diff] * 1e3, label=label)
    left.set_title("differential step, 2 mV at 5 ns", fontsize=9)
    left.set_ylabel("change (mV)")
    common = (t >= 19e-9) & (t <= 30e-9)
    y = d["a_cm"] - window_mean(t, d["a_cm"], 18e-9, 20e-9)
    right.plot(t[common] * 1e9, y[common] * 1e3, label="(A + AB) / 2", color="C2")
    right.set_title("common-mode step, 20 mV at 20 ns", fontsize=9)
    for ax in (left, right):
        ax.set_xlabel("time (ns)")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
    fig.suptitle(title, fontsize=10)
    save(fig, png)


def startup(data, png, title):
    lines = ["vdd", "vbn", "vbp", "vbs"]
    d = read_wrdata(data, lines + ["itot"], "time")
    t = d["time"] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                      gridspec_kw={"height_ratios": [3, 2]})
    for name in lines:
        top.plot(t, d[name], label=name.upper())
    top.set_ylabel("voltage (V)")
    top.set_title(title, fontsize=10)
    top.legend(fontsize=8, loc="center right")
    bottom.plot(t, d["itot"] * 1e3, color="C4")
    bottom.set_ylabel("VDD current (mA)")
    bottom.set_xlabel("time (us)")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    save(fig, png)


def kickback(data, png, title):
    d = read_wrdata(data, ["tap"], "time")
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(d["time"] * 1e9, (d["tap"] - d["tap"][0]) * 1e6)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("v(T16) change from the clock edge (uV)")
    ax.set_title(title, fontsize=10)
    ax.grid(alpha=0.3)
    save(fig, png)


def kick_compare(data, png, title):
    names = ["tap_frc", "tap_rpair", "tap_frc_nocap", "tap_rpair_nocap"]
    d = read_wrdata(data, names, "time")
    t = d["time"] * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for ax, suffix, what in ((top, "", "tap capacitor as drawn"), (bottom, "_nocap", "no tap capacitor")):
        for pre, label in (("frc", "FRC (bf_pre)"), ("rpair", "resistor pair (bf_rpair)")):
            y = d[f"tap_{pre}{suffix}"]
            ax.plot(t, (y - y[0]) * 1e3, label=label)
        ax.set_ylabel("v(T16) change (mV)")
        ax.set_title(what, fontsize=9)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8, loc="lower right")
    bottom.set_xlabel("time (ns)")
    fig.suptitle(title, fontsize=10)
    save(fig, png)


KINDS = {"preamp_ac": preamp_ac, "reg_step": reg_step, "startup": startup,
         "kickback": kickback, "kick_compare": kick_compare}


def main(argv):
    if len(argv) != 5 or argv[1] not in KINDS:
        print(f"usage: python3 -m measure.plot_benches {{{','.join(KINDS)}}} DATA OUT.png TITLE",
              file=sys.stderr)
        return 2
    try:
        KINDS[argv[1]](argv[2], argv[3], argv[4])
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"wrote {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
