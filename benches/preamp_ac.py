#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError  # noqa: E402
from measure.fold import degenerated  # noqa: E402
from measure.netlist import find_devices, probe, subckt_devices  # noqa: E402
from measure.spice import check_log  # noqa: E402

FREQ = 1e4
# tap divider: two halves of 8 ladder units each (unit ~ 75 ohm): ~600 ohm at the tap
RHALF_L = 6.0          # res_high_po_1p41, L = 6 um: 6/1.41 * 325 ohm = ~1.38 kohm per half


def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasureError(f"${name} is not set (run under signoff)")
    return v


def find(devs, kind, gate, node):
    return [probe("xdut", name, model) for name, _, model in find_devices(devs, kind, gate, node)]


def deck(header, netlist, vop=None, von=None, mode="op", probes=()):
    hold = ""
    if vop is not None:
        hac = {"gm": (0, 0), "ro": (0.5, -0.5)}[mode]
        hold = (f"vhp outp 0 dc {vop:.12g} ac {hac[0]}\n"
                f"vhn outn 0 dc {von:.12g} ac {hac[1]}\n")
    iac = {"op": (0, 0), "gm": (0.5, -0.5), "ro": (0, 0)}[mode]
    ctl = ["set num_threads=1", "op"]
    if mode == "op":
        ctl += ['echo "OP vop = $&v(outp)"', 'echo "OP von = $&v(outn)"',
                "let idd = i(vmdd)", 'echo "OP idd = $&idd"']
    if mode == "gm":
        for key, path in probes:
            ctl.append(f'echo "OP {key} = $&{path}"')
        ctl += [f"ac lin 1 {FREQ} {FREQ}",
                "let ipr = real(i(vhp))", "let ipi = imag(i(vhp))",
                "let inr = real(i(vhn))", "let ini = imag(i(vhn))",
                'echo "AC ipr = $&ipr"', 'echo "AC ipi = $&ipi"',
                'echo "AC inr = $&inr"', 'echo "AC ini = $&ini"']
    if mode == "ro":
        ctl += [f"ac lin 1 {FREQ} {FREQ}"]
        for n in ("xdut.a", "xdut.ab", "xdut.g6"):
            k = n.split(".")[1]
            ctl += [f"let {k}r = real(v({n}))", f"let {k}i = imag(v({n}))",
                    f'echo "AC {k}r = $&{k}r"',
                    f'echo "AC {k}i = $&{k}i"']
    return f"""preamp_ac {mode}: bf_pre at the T16 decision point, bf_bias, bf_latch as load
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
* reference ends through 10 ohm each; T16 from two equal res_high_po halves
vrefp rp 0 1.54
vrefn rn 0 0.90
rrp rp vrefp 10
rrn rn vrefn 10
xrt vrefp tap 0 sky130_fd_pr__res_high_po_1p41 l={RHALF_L}
xrb tap vrefn 0 sky130_fd_pr__res_high_po_1p41 l={RHALF_L}
* inputs: VIN = TAP = T16, each through 50 ohm; AC in series (no DC)
vacp tap inx dc 0 ac {iac[0]}
rinp inx inp 50
vacn tap inny dc 0 ac {iac[1]}
rinn inny inn 50
* bias and DUT, the DUT's supply through its own meter
xb vdd 0 vbn vbp vbs 0 bf_bias
vmdd vdd vddp 0
xdut vddp 0 inp inn outp outn vbn vbp vbs bf_pre
* load: the latch, clock low through 50 ohm (in reset)
vclk clks 0 0
rclk clks clk 50
xlat vdd vddd 0 outp outn clk q bf_latch
{hold}.control
{chr(10).join(ctl)}
.endc
.end
"""


def run(work: Path, name: str, text: str) -> dict:
    sp = work / f"preamp_ac_{name}.sp"
    sp.write_text(text)
    p = subprocess.run(["ngspice", "-b", str(sp)], cwd=work, capture_output=True, text=True,
                       timeout=600)
    log = p.stdout + p.stderr
    (work / f"preamp_ac_{name}.log").write_text(log)
    if p.returncode != 0:
        raise MeasureError(f"ngspice exited {p.returncode} on {sp.name}")
    check_log(log)
    vals = {}
    for m in re.finditer(r"^(OP|AC) (\w+) = ([-+0-9.eE]+)\s*$", log, re.M):
        vals[m.group(2)] = float(m.group(3))
    return vals


def need(vals, keys):
    for k in keys:
        if k not in vals:
            raise MeasureError(f"value '{k}' missing from the ngspice output")
    return [vals[k] for k in keys]


def main() -> int:
    t0 = time.time()
    work = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    devs = subckt_devices(Path(netlist), "bf_pre")
    m3 = find(devs, "nfet", "INP", "A")
    m5 = find(devs, "pfet", "G5", "A")
    m1_devs = find_devices(devs, "pfet", "VBP", "A")
    m1 = [probe("xdut", name, model) for name, _, model in m1_devs]
    m7 = find(devs, "nfet", "VBN", "TAIL")
    # the fold source's source: VDD, or a node above its degeneration resistors
    fs = {d[1][2] if d[1][0] == "A" else d[1][0] for d in m1_devs}
    if len(fs) != 1:
        raise MeasureError(f"the fold source's pieces have sources on {sorted(fs)}")
    fs = fs.pop()
    probes = [(f"{key}{par}{i}", f"{path}[{par}]") for key, paths in (("m3", m3), ("m5", m5), ("m1", m1))
              for i, path in enumerate(paths) for par in ("gm", "gds")]
    probes += [(f"{key}id{i}", f"{path}[id]") for key, paths in (("m1", m1), ("m7", m7))
               for i, path in enumerate(paths)]
    probes += [(f"m1gmbs{i}", f"{path}[gmbs]") for i, path in enumerate(m1)]
    probes += [("vddp", "v(vddp)")]
    if fs != "VDD":
        probes += [("vfs", f"v(xdut.{fs.lower()})")]

    # RUN 1: op (output voltages, supply current); RUN 2: inputs driven; RUN 3: outputs driven
    vop, von, idd = need(run(work, "op", deck(header, netlist)), ["vop", "von", "idd"])
    if idd <= 0:
        raise MeasureError(f"bf_pre's supply current reads {idd:.3g} A: the meter is not in its supply")
    r2 = run(work, "gm", deck(header, netlist, vop, von, "gm", probes))
    need(r2, [k for k, _ in probes])
    # parallel pieces of one device add their gm, gds and current; an extracted piece
    # may name its source the drain, so currents add by magnitude
    total = {}
    for key, _ in probes:
        v = abs(r2[key]) if "id" in key else r2[key]
        total[key.rstrip("0123456789")] = total.get(key.rstrip("0123456789"), 0.0) + v
    gm3, gds3, gm5, gds5, gm1, gds1, gmb1, id1, id7 = (
        total[k] for k in ("m3gm", "m3gds", "m5gm", "m5gds", "m1gm", "m1gds", "m1gmbs", "m1id", "m7id"))
    if id7 <= 0 or gm3 <= 0 or id1 <= 0:
        raise MeasureError("tail, fold current or input gm is zero: the DUT is not biased")

    # fold source with its degeneration: the resistors' drop over M1's current
    r_s = (r2["vddp"] - r2["vfs"]) / id1 if fs != "VDD" else 0.0
    gm1_eff, ro1_eff = degenerated(gm1, abs(gmb1), gds1, r_s)
    ipr, ipi, inr, ini = need(r2, ["ipr", "ipi", "inr", "ini"])
    r3 = run(work, "ro", deck(header, netlist, vop, von, "ro"))
    ar, ai, abr, abi, g6r, g6i = need(r3, ["ar", "ai", "abr", "abi", "g6r", "g6i"])

    # FORMULAS from the op values
    ro3, ro5, ro1 = 1 / gds3, 1 / gds5, ro1_eff
    gm_f = gm3 * (1 / ro5 + 2 * gm5) / (1 / ro3 + 1 / ro5 + 2 * gm5)
    ro_f = 2 * ro3 + 2 * ro5 + 4 * gm5 * ro3 * ro5
    # Gm: differential short-circuit current per input volt
    gm_ac = abs(complex(ipr, ipi) - complex(inr, ini)) / 1.0
    # Ro of the cascode side alone: at 10 kHz every ampere that M5 moves flows in the
    # folding node's fold source (degenerated) and gds3, so its current is read through
    # them and the loads stay out of it.
    va, vab, vg6 = complex(ar, ai), complex(abr, abi), complex(g6r, g6i)
    i_d = (1 / ro1 + gds3) * abs(vab - va) / 2
    if gm_ac <= 0 or i_d <= 0 or abs(va) == 0:
        raise MeasureError("ac response is zero: the DUT is not biased")
    ro_ac = 1.0 / i_d
    alpha = abs(vg6 / va)

    figs = {
        "gm_err_pct": abs(gm_f - gm_ac) / gm_ac * 100,
        "ro_err_pct": abs(ro_f - ro_ac) / ro_ac * 100,
        "gm3_us": gm3 * 1e6, "ro3_kohm": ro3 / 1e3, "gm5_us": gm5 * 1e6,
        "ro5_kohm": ro5 / 1e3, "ro1_kohm": ro1 / 1e3, "alpha": alpha, "ro1_ro3": ro1 / ro3,
        "gm_ac_us": gm_ac * 1e6, "gm_f_us": gm_f * 1e6,
        "ro_ac_mohm": ro_ac / 1e6, "ro_f_mohm": ro_f / 1e6,
        "vout_cm_v": (vop + von) / 2,
        "gm1_us": gm1_eff * 1e6, "gm1_gm3": gm1_eff / gm3,
        "gm1_device_us": gm1 * 1e6, "ro1_device_kohm": 1 / gds1 / 1e3, "r_fold_kohm": r_s / 1e3,
        "id1_ua": id1 * 1e6, "id7_ua": id7 * 1e6, "fold_ratio": id1 / id7,
        "idd_ua": idd * 1e6,
    }
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print(f"runtime: {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.TimeoutExpired, OSError) as exc:
        print(f"preamp_ac: error: {exc}", file=sys.stderr)
        sys.exit(1)
