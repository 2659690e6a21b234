#!/usr/bin/env python3
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError  # noqa: E402
from measure.flow_report import flow_figures  # noqa: E402

WORK = ROOT / "build" / "flow"
# The timer keeps delays in single precision, so the derate read back from their ratio
# is good to about 0.001 % (4.9998 for 5): it is printed to 0.01 %.
FORMATS = {"route_violations": "{}", "derate_pct": "{:.2f}", "period_ns": "{:.3f}"}


def main() -> int:
    t0 = time.time()
    # the flow from scratch, then one timing report a corner
    try:
        run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, timeout=1100)
    except subprocess.TimeoutExpired:
        print("error: flow/run.sh ran past 1100 s", file=sys.stderr)
        return 1
    if run.returncode != 0:
        print(f"error: flow/run.sh failed ({run.returncode})", file=sys.stderr)
        return 1
    try:
        figs = flow_figures(WORK)
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = " + FORMATS.get(name, "{:.4f}").format(value))
    print(f"runtime: {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
