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

T_PD = 20e-9                     # PD falls (50 % point)
T_SETTLE = 6e-6                  # first run: clocks held this long, past the 5 us row
OVERDRIVE = 0.010                # VIN halfway between T16 and T17
# The bias is the tail and fold currents that the lines set in every preamplifier,
# read from one finger of M7 on VBN and one of M1 on VBP, and VBS, which sets the
# common-mode loop's reference: each within 1 % of its value in normal operation.
# A current is the strict reading (1 % of the fold current is about 1 mV on VBP).
LINES = ("i(vpt)", "i(vpf)", "v(vbs)")
NAMES = {"i(vpt)": "tail", "i(vpf)": "fold", "v(vbs)": "vbs"}


def pd_wave():
    a, b = T_PD - pdn.T_EDGE / 2, T_PD + pdn.T_EDGE / 2
    return f"pwl(0 {{pdh*vddd}} {a * 1e9:.4f}n {{pdh*vddd}} {b * 1e9:.4f}n 0)"


def settle_deck(env, cells) -> str:
    body = pdn.circuit(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cells, whole={16},
                       vin=f"{{vtap+{OVERDRIVE}}}", clock="dc 0", pd=pd_wave(), probes=True)
    return f"""wake settle: the bias after PD falls, clocks held
.param vtap=1.22 pdh=0
{body}
.options klu
.save v(vbn) v(vbp) v(vbs) i(vpt) i(vpf) v(pd_bias) v(t16)

.control
set num_threads=1
set filetype=ascii
* normal operation: the final values, and T16 for VIN
op
let vt = v(t16)
alterparam vtap = $&vt
reset
op
let f1 = v(t16)
let f2 = v(vbn)
let f3 = v(vbp)
let f4 = v(vbs)
let f5 = i(vpt)
let f6 = i(vpf)
let f7 = v(pd_bias)
echo "FINAL $&f1 $&f2 $&f3 $&f4 $&f5 $&f6 $&f7"
* from power-down: PD falls at {T_PD * 1e9:g} ns
alterparam pdh = 1
reset
tran 10n {T_SETTLE * 1e9:.0f}n
write wake_settle.raw v(vbn) v(vbp) v(vbs) i(vpt) i(vpf) v(pd_bias)
.endc
.end
"""


def decide_deck(env, cells, vtap, t_clock) -> str:
    e = pdn.T_EDGE
    clock = (f"pulse(0 {{vddd}} {(t_clock - e / 2) * 1e9:.4f}n {e * 1e12:.0f}p {e * 1e12:.0f}p "
             f"{(pdn.TCLK / 2 - e) * 1e9:.4f}n {pdn.TCLK * 1e9:.4f}n)")
    body = pdn.circuit(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cells, whole={16},
                       vin=f"{vtap + OVERDRIVE:.6f}", clock=clock, pd=pd_wave(), probes=True)
    # synchroniser (two falling edges), then the decisions, then margin
    t_end = t_clock + (pdn.DECISIONS + 3) * pdn.TCLK + pdn.T_DECIDE
    return f"""wake decide: the bias after PD falls, then the clocks from the wake-up time
.param pdh=1
{body}
.options klu
.save v(clk_s) v(xs16.xlat.op) v(xs16.xlat.on) v(q16) v(vbs) i(vpt) i(vpf)

.control
set num_threads=1
set filetype=ascii
tran 10n {t_end * 1e9:.3f}n
write wake_decide.raw v(clk_s) v(xs16.xlat.op) v(xs16.xlat.on) v(q16) v(vbs) i(vpt) i(vpf)
.endc
.end
"""


def parse_final(log: str) -> dict:
    rows = [ln.split()[1:] for ln in log.splitlines() if ln.startswith("FINAL ")]
    if len(rows) != 1 or len(rows[0]) != 7:
        raise MeasureError("the normal operating point's values are missing from the log")
    v = [float(x) for x in rows[0]]
    return dict(zip(("v(t16)", "v(vbn)", "v(vbp)", "v(vbs)", "i(vpt)", "i(vpf)", "v(pd_bias)"), v))


def wake_times(final: dict, data: dict, vddd: float) -> dict:
    t = spice.vector(data, "time")
    pdb = spice.vector(data, "v(pd_bias)")
    if pdb[0] < 0.9 * vddd:
        raise MeasureError("the run did not start in power-down (PD_BIAS low)")
    if pdb[-1] > 0.1 * vddd or final["v(pd_bias)"] > 0.1 * vddd:
        raise MeasureError("PD_BIAS did not fall with PD")
    if min(abs(final["i(vpt)"]), abs(final["i(vpf)"])) < 0.1e-6:
        raise MeasureError("the operating point in normal operation carries no bias current")
    out = {}
    for name in LINES:
        y = spice.vector(data, name)
        if abs(y[0]) > 0.01 * abs(final[name]):
            raise MeasureError(f"{name} is {y[0]:.3g} in power-down, not off")
        out[NAMES[name]] = pdn.settle_time(t, y, final[name], T_PD)
    return out


def main() -> int:
    t_start = time.time()
    try:
        env = slices.environment()
        work = Path(env["SIGNOFF_DIR"])
        vddd = float(env.get("SIGNOFF_VDDD", env["SIGNOFF_VDD"]))
        cells = work / "hd_cells.spice"
        text = settle_deck(env, cells)
        hd_cells(env["SIGNOFF_NETLIST"], [text], Path(env.get("PDK_ROOT", "/opt/pdk")) / KIT_HD, cells)

        # RUN 1: clocks held while the bias settles
        final = parse_final(spice.run_deck(work, "wake_settle", text, timeout=20 * 60))
        try:
            times = wake_times(final, spice.read_raw(work / "wake_settle.raw"), vddd)
        except pdn.Unsettled as exc:
            # a bias that has not settled by the run's end woke later than that: the
            # run's length is printed as a bound, and no decision is judged
            print(f"wake: {exc}; not settled within {T_SETTLE * 1e6:g} us, printed as the bound")
            print(f"wake_us = {T_SETTLE * 1e6:.4f}")
            return 0
        t_wake = max(times.values())
        print("wake: settled (us) " + ", ".join(f"{k} {v * 1e6:.3f}" for k, v in times.items()))
        print(f"wake: final tail {abs(final['i(vpt)']) * 1e6:.3f} uA, fold {abs(final['i(vpf)']) * 1e6:.3f} uA "
              f"a finger, VBN {final['v(vbn)']:.4f} V, VBP {final['v(vbp)']:.4f} V, VBS {final['v(vbs)']:.4f} V")

        # RUN 2: the same wake-up, the clocks let in so that CLK_S's first edge comes
        # at the wake-up time (the synchroniser takes two falling edges)
        t_clock = T_PD + t_wake - 2 * pdn.TCLK
        spice.run_deck(work, "wake_decide", decide_deck(env, cells, final["v(t16)"], t_clock), timeout=20 * 60)
        d = spice.read_raw(work / "wake_decide.raw")
        t = spice.vector(d, "time")
        edges, dec = pdn.decisions(t, spice.vector(d, "v(clk_s)"), spice.vector(d, "v(xs16.xlat.op)"),
                                   spice.vector(d, "v(xs16.xlat.on)"), vddd / 2, T_PD + t_wake)
        q = spice.sample_at(t, spice.vector(d, "v(q16)"), edges + pdn.TCLK - 0.5e-9)
        # VIN is above T16: OP high and ON low, and Q = 1
        wrong = int(np.sum((dec < vddd / 2) | (q < vddd / 2)))
    except (MeasureError, OSError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"wake: first CLK_S edge {(edges[0] - T_PD) * 1e6:.4f} us after PD; "
          f"least OP - ON {dec.min():.3f} V at {pdn.T_DECIDE * 1e9:g} ns")
    print(f"wake_us = {t_wake * 1e6:.4f}")
    print(f"errors = {wrong}")
    print(f"runtime: {time.time() - t_start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
