#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logic import run_encoder_bench  # noqa: E402
from measure.errors import MeasureError  # noqa: E402


def main() -> int:
    t0 = time.time()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "encoder_tb"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        figs = run_encoder_bench(ROOT / "rtl" / "bf_encoder.sv",
                                 ROOT / "benches" / "encoder_tb.sv", work)
    except MeasureError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name in ("failures", "checks", "unknown_after_reset"):
        print(f"{name} = {figs[name]}")
    print(f"runtime: {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
