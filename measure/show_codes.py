"""Print a ramp's codes.csv as a table and its code histogram.

usage: python3 -m measure.show_codes build/signoff/.../codes.csv
"""
import sys

from .codes import ramp_figures, read_codes_csv
from .errors import MeasureError


def main(argv) -> int:
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        vin, code = read_codes_csv(argv[1])
        f = ramp_figures(vin, code)
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"{'VIN (V)':>9} code    (sample i taken at rising edge i; read one cycle later)")
    for k in range(0, len(code), 4):
        print("  ".join(f"{v:8.4f} {c:2d}" for v, c in zip(vin[k:k + 4], code[k:k + 4])))
    w = [(code == k).sum() for k in range(32)]
    print("samples per code 0..31: " + " ".join(str(x) for x in w))
    print(f"dnl_max_lsb {f['dnl_max_lsb']:.3f}, missing {f['missing'] or 'none'}, "
          f"out of order {f['out_of_order']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
