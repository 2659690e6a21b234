#!/usr/bin/env python3
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import powerdown as pdn  # noqa: E402
from measure import slices, spice  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.kit import KIT_HD, hd_cells  # noqa: E402

CYCLES = 15                      # the last 10 are averaged
VIN = 1.23                       # between T16 and T17
# One whole slice, as the startup bench has it: the other 30 latches added 0.03 uA at
# ff_hot (5.93 against 5.90 uA), and half of the run's time.
WHOLE = {16}


def deck(env, cells) -> str:
    clock = (f"pulse(0 {{vddd}} {pdn.T_EDGE * 10:.3g} {pdn.T_EDGE:.3g} {pdn.T_EDGE:.3g} "
             f"{pdn.TCLK / 2 - pdn.T_EDGE:.4g} {pdn.TCLK:.4g})")
    body = pdn.circuit(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cells,
                       whole=WHOLE, vin=VIN, clock=clock, pd="dc {vddd}")
    t_end = CYCLES * pdn.TCLK + pdn.T_EDGE * 10
    # The operating point in power-down is the state after the bias has decayed; the
    # currents are read from the transient that follows it, with CLK running.
    return f"""pd: supply currents in power-down with CLK running at 100 MHz
{body}
.options klu
.save i(vdd) i(vddd) i(vrefp) i(vrefn) v(clk_s) v(clk_e) v(pd_bias) v(vbn) v(vbp) v(vbs)

.control
set num_threads=1
set filetype=ascii
tran 1n {t_end * 1e9:.3f}n
write pd.raw i(vdd) i(vddd) i(vrefp) i(vrefn) v(clk_s) v(clk_e) v(pd_bias) v(vbn) v(vbp) v(vbs)
.endc
.end
"""


def analyse(work: Path, vdd: float, vddd: float) -> dict:
    d = spice.read_raw(work / "pd.raw")
    t = spice.vector(d, "time")
    t1 = CYCLES * pdn.TCLK + pdn.T_EDGE * 10
    t0 = t1 - 10 * pdn.TCLK
    late = t >= t0
    # in power-down for the whole window: clocks held low, PD_BIAS high, bias lines off
    if spice.vector(d, "v(clk_s)")[late].max() > 0.1 * vddd or \
            spice.vector(d, "v(clk_e)")[late].max() > 0.1 * vddd:
        raise MeasureError("CLK_S or CLK_E pulses in power-down")
    if spice.vector(d, "v(pd_bias)")[late].min() < 0.9 * vddd:
        raise MeasureError("PD_BIAS is not high in power-down")
    if spice.vector(d, "v(vbn)")[late].max() > 0.05 or \
            spice.vector(d, "v(vbp)")[late].min() < vdd - 0.05:
        raise MeasureError("VBN or VBP is not at its rail in power-down")
    f = {
        "vdd_ua": -pdn.window_mean(t, spice.vector(d, "i(vdd)"), t0, t1) * 1e6,
        "vddd_ua": -pdn.window_mean(t, spice.vector(d, "i(vddd)"), t0, t1) * 1e6,
        "ref_ua": -pdn.window_mean(t, spice.vector(d, "i(vrefp)"), t0, t1) * 1e6,
        "refn_ua": pdn.window_mean(t, spice.vector(d, "i(vrefn)"), t0, t1) * 1e6,
    }
    for k, v in f.items():
        if not np.isfinite(v):
            raise MeasureError(f"{k} is not a number")
    if f["ref_ua"] <= 0:
        raise MeasureError(f"no reference current ({f['ref_ua']:.3g} uA): the ladder is not connected")
    f["total_ua"] = f["vdd_ua"] + f["vddd_ua"]
    f["vbs_mv"] = float(spice.vector(d, "v(vbs)")[late].max() * 1e3)
    return f


def main() -> int:
    t_start = time.time()
    try:
        env = slices.environment()
        work = Path(env["SIGNOFF_DIR"])
        cells = work / "hd_cells.spice"
        text = deck(env, cells)
        hd_cells(env["SIGNOFF_NETLIST"], [text], Path(env.get("PDK_ROOT", "/opt/pdk")) / KIT_HD, cells)
        spice.run_deck(work, "pd", text, timeout=20 * 60)
        f = analyse(work, float(env["SIGNOFF_VDD"]), float(env.get("SIGNOFF_VDDD", env["SIGNOFF_VDD"])))
    except (MeasureError, OSError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"pd: VBS at most {f['vbs_mv']:.2f} mV; VREFN returns {f['refn_ua']:.2f} uA")
    print(f"vdd_ua = {f['vdd_ua']:.4f}")
    print(f"vddd_ua = {f['vddd_ua']:.4f}")
    print(f"total_ua = {f['total_ua']:.4f}")
    print(f"ref_ua = {f['ref_ua']:.3f}")
    print(f"runtime: {time.time() - t_start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
