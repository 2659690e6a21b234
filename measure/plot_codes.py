"""Plot a ramp's codes.csv: output code against VIN, with the ideal staircase.

usage: python3 -m measure.plot_codes codes.csv out.png [title]
A small PNG for the datasheet (the transfer curve of the transistor ramp).
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .codes import ramp_figures, read_codes_csv  # noqa: E402
from .errors import MeasureError  # noqa: E402


def main(argv) -> int:
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        vin, code = read_codes_csv(argv[1])
        f = ramp_figures(vin, code)
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    title = argv[3] if len(argv) == 4 else "binflash transistor ramp"
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=90, sharex=False,
                                 gridspec_kw={"height_ratios": [3, 1.4]})
    a1.step(vin, code, where="post", lw=1.2, label="transistors (ngspice)")
    ideal = np.clip(np.floor((vin - 0.90) / 0.02), 0, 31)
    a1.step(vin, ideal, where="post", lw=0.8, ls="--", color="grey", label="ideal, 20 mV LSB")
    a1.set_xlabel("VIN (V)")
    a1.set_ylabel("code D[4:0]")
    a1.set_title(title, fontsize=10)
    a1.grid(alpha=0.3)
    a1.legend(fontsize=8, loc="upper left")
    a2.bar(np.arange(1, 31), f["dnl"], width=0.7)
    a2.axhline(0.5, color="r", lw=0.8)
    a2.axhline(-0.5, color="r", lw=0.8)
    a2.set_xlabel("code")
    a2.set_ylabel("DNL (LSB)")
    a2.set_ylim(-1, 1)
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[2])
    print(f"wrote {argv[2]}: dnl_max_lsb {f['dnl_max_lsb']:.3f}, code errors {f['code_errors']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
