"""Datasheet plots of the model bench: DNL and INL against code, and the output spectrum."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.errors import MeasureError  # noqa: E402

SIZE = (8, 5)
DPI = 100


def read_columns(path, first, rest):
    """Columns of a CSV whose header is one of `first` followed by `rest`: (name of the
    first column, array of rows)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as f:
        rows = list(csv.reader(f))
    if not rows:
        raise MeasureError(f"{path}: empty")
    header = [name.strip() for name in rows[0]]
    if len(header) != 1 + len(rest) or header[0] not in first or header[1:] != list(rest):
        expected = " or ".join(",".join([name, *rest]) for name in first)
        raise MeasureError(f"{path}: header {','.join(header)}, expected {expected}")
    try:
        data = np.array([[float(x) for x in row] for row in rows[1:] if row])
    except ValueError as exc:
        raise MeasureError(f"{path}: {exc}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: expected at least two rows of {len(header)} numbers")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: {header[0]} does not increase")
    return header[0], data


def linearity(data, png, title):
    _, d = read_columns(data, ("code",), ("dnl", "inl"))
    code = d[:, 0]
    if not np.all(code == np.round(code)):
        raise MeasureError(f"{data}: a code is not an integer")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.bar(code, d[:, 1], width=0.7)
    top.set_ylabel("DNL (LSB)")
    top.set_title(title, fontsize=10)
    bottom.bar(code, d[:, 2], width=0.7, color="C1")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for ax in (top, bottom):
        ax.axhline(0, color="k", lw=0.6)
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=DPI)
    plt.close(fig)


def spectrum(data, png, title):
    scale, d = read_columns(data, ("frequency", "bin"), ("dbfs",))
    fig, ax = plt.subplots(figsize=SIZE)
    x = d[:, 0] / 1e6 if scale == "frequency" else d[:, 0]
    ax.plot(x, d[:, 1], lw=0.8)
    ax.set_xlabel("frequency (MHz)" if scale == "frequency" else "FFT bin")
    ax.set_ylabel("power (dBFS)")
    ax.set_title(title, fontsize=10)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=DPI)
    plt.close(fig)


KINDS = {"linearity": linearity, "spectrum": spectrum}


def main(argv):
    if len(argv) != 5 or argv[1] not in KINDS:
        print("usage: python3 -m measure.plot_model {linearity,spectrum} DATA.csv OUT.png TITLE",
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
