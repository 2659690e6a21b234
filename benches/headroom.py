#!/usr/bin/env python3
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError  # noqa: E402
from measure.fold import fold_ratios  # noqa: E402
from measure.netlist import find_devices, probe, subckt_devices  # noqa: E402
from measure.spice import check_log  # noqa: E402

SLICES = ("xs1", "xs16", "xs31")
PARAMS = ("vds", "vdsat", "vgs", "vth")
Q_OVER_K = 1.602177e-19 / 1.380649e-23
# margin: |Vds| - |Vdsat| in strong inversion, |Vds| - 4kT/q in weak


def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasureError(f"${name} is not set (run under signoff)")
    return v


def deck(header, netlist, devs, fold):
    taps = " ".join(f"t{k}" for k in range(1, 32))
    echo = []
    for s in SLICES:
        for role, pieces in fold.items():
            for name, _, model in pieces:
                echo.append(f'echo "FOLD {s} {role} $&{probe(s, name, model)}[id]"')
        for name, _, model in devs:
            p = probe(s, name, model)
            vals = " ".join(f"$&{p}[{q}]" for q in PARAMS)
            echo.append(f'echo "DEV {s} {name} {vals}"')
        echo.append(f'echo "NODE {s} $&v({s}.a) $&v({s}.ab)"')
    return f"""headroom: bf_pre at the decision points of T1, T16, T31
.include {header}
.include {netlist}
.include {ROOT}/top/bf_ladder.spice
vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
vss vss 0 0
vrefp rp 0 1.54
vrefn rn 0 0.90
rrp rp vrefp 10
rrn rn vrefn 10
xlad vrefp vrefn {taps} vss bf_ladder
xb vdd vss vbn vbp vbs vss bf_bias
rin1 t1 in1 50
rin16 t16 in16 50
rin31 t31 in31 50
xs1 vdd vss in1 t1 op1 on1 vbn vbp vbs bf_pre
xs16 vdd vss in16 t16 op16 on16 vbn vbp vbs bf_pre
xs31 vdd vss in31 t31 op31 on31 vbn vbp vbs bf_pre
vclk clks 0 0
rclk clks clk 50
xl1 vdd vddd vss op1 on1 clk q1 bf_latch
xl16 vdd vddd vss op16 on16 clk q16 bf_latch
xl31 vdd vddd vss op31 on31 clk q31 bf_latch
.control
set num_threads=1
op
{chr(10).join(echo)}
.endc
.end
"""


def margins(log, devs, temp_c):
    """{slice: [(margin V, device)]} and {slice: (v(A), v(AB))} from the echoed lines."""
    kt4 = 4 * (temp_c + 273.15) / Q_OVER_K
    out = {s: [] for s in SLICES}
    nodes = {}
    for ln in log.splitlines():
        f = ln.split()
        if len(f) == 7 and f[0] == "DEV":
            vds, vdsat, vgs, vth = (abs(float(x)) for x in f[3:])
            m = vds - vdsat if vgs > vth else vds - kt4
            out[f[1]].append((m, f[2]))
        elif len(f) == 4 and f[0] == "NODE":
            nodes[f[1]] = (float(f[2]), float(f[3]))
    for s in SLICES:
        if len(out[s]) != len(devs) or s not in nodes:
            raise MeasureError(f"{s}: {len(out[s])} of {len(devs)} device margins read")
    return out, nodes


def main() -> int:
    t0 = time.time()
    work = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    temp_c = float(env("SIGNOFF_TEMP"))
    # shorted dummies (drain on source) carry no signal and no margin
    devs = [d for d in subckt_devices(netlist, "bf_pre") if d[1][0] != d[1][2]]
    fold = {"M1": find_devices(devs, "pfet", "VBP", "A"), "M2": find_devices(devs, "pfet", "VBP", "AB"),
            "M7": find_devices(devs, "nfet", "VBN", "TAIL")}

    sp = work / "headroom.sp"
    sp.write_text(deck(header, netlist, devs, fold))
    p = subprocess.run(["ngspice", "-b", str(sp)], cwd=work, capture_output=True, text=True,
                       timeout=600)
    log = p.stdout + p.stderr
    (work / "headroom.log").write_text(log)
    if p.returncode != 0:
        raise MeasureError(f"ngspice exited {p.returncode} on {sp.name}")
    check_log(log)

    per, nodes = margins(log, devs, temp_c)
    ratio = fold_ratios(log, SLICES)
    for s in SLICES:
        m, dev = min(per[s])
        acm = sum(nodes[s]) / 2
        print(f"headroom {s}: least margin {m * 1e3:.1f} mV at {dev}; a_cm {acm:.4f} V")
        print(f"margin_{s}_mv = {m * 1e3:.6g}")
        print(f"a_cm_{s}_v = {acm:.6g}")
        print(f"fold_ratio_t{s[2:]} = {ratio[s]:.6g}")
    print(f"min_margin_mv = {min(min(per[s]) for s in SLICES)[0] * 1e3:.6g}")
    print(f"a_cm_v = {sum(nodes['xs16']) / 2:.6g}")
    print(f"fold_ratio_min = {min(ratio.values()):.6g}")
    print(f"runtime: {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.TimeoutExpired, OSError, ValueError) as exc:
        print(f"headroom: error: {exc}", file=sys.stderr)
        sys.exit(1)
