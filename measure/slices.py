import os
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasureError
from .kit import KIT_HD, hd_cells
from .spice import run_deck

ROOT = Path(__file__).resolve().parent.parent
SLICES = 31
LOW, HIGH = 0.90, 1.54          # ladder ends at the bench sources
R_REF, R_SRC = 10.0, 50.0
TCLK = 10e-9
T_EDGE = 100e-12
EDGES = [1e-9 + j * TCLK for j in range(4)]    # bench CLK 50 % points E1..E4
# bf_clk's PD synchroniser leaves the operating point in either state, and set it gates
# the first two rising edges. Two 0.5 ns pulses clear it first, so E1 rises at 3.5 ns
# instead (its fall, and E2..E4, stay where they are).
FLUSH = (0.5e-9, 1.5e-9)
E1_RISE = 3.5e-9
# VIN moves this long after an edge: CLK_S lags the bench edge by about 0.5 ns and
# the slowest latch decides 1.4 ns after it, and an input that moves sooner can
# reverse a latch that is still deciding.
T_MOVE = 3e-9
SLEW = 0.1e9                    # V/s, a near-Nyquist full-scale sine's
SWING = 0.3                     # V, the ramps start this far beyond the tap (within the ladder)
DECISIONS = 8
OFFSET_STEP = 16e-3             # range +-32 mV, resolution 0.125 mV
DELAY_CENTRE = 0.3e-9
DELAY_STEP = 0.8e-9             # range -1.3..1.9 ns, resolution 6.25 ps
# E4's decision is read 4.5 ns after its bench edge: bf_clk's gate put about 0.3 ns more
# into the tree (0.95 ns at ss_cold), and a read at 4 ns caught a slow decision unmade.
T_STOP = EDGES[3] + 5.0e-9
READ_EARLY = 0.5e-9
# Each .noise of the 31-slice circuit takes about 4 s, so five slices are simulated
# and the others interpolated along the ladder (the gain, and with it the input-referred
# noise, moves about 10 % from T1 to T31).
NOISE_SLICES = (1, 8, 16, 24, 31)


@dataclass
class SliceParams:
    tap: np.ndarray          # V, at the static decision
    offset: np.ndarray       # V, static trip point minus tap
    delay_rise: np.ndarray   # s, aperture delay on a rising input, from the bench CLK edge
    delay_fall: np.ndarray   # s, on a falling input
    noise: np.ndarray        # V rms at the input (.noise estimate)

    def trip(self):
        return self.tap + self.offset


def _ns(t):
    return f"{t * 1e9:.4f}n"


def _circuit(header, netlist, cells, clock, source, r_in) -> str:
    taps = " ".join(f"t{k}" for k in range(1, SLICES + 1))
    lines = [f".include {header}", f".include {netlist}", f".include {cells}",
             f".include {ROOT}/top/bf_ladder.spice", f".include {ROOT}/top/bf_slice.spice", "",
             "* SLICES (first, so that their mismatch draws do not move with the fixture)"]
    for k in range(1, SLICES + 1):
        lines.append(f"xs{k} vdd vddd vss in{k} t{k} clk_s vbn vbp vbs q{k} bf_slice")
    lines += ["", "* SUPPLIES, REFERENCES, LADDER, BIAS",
              "vdd vdd 0 {vdd}", "vddd vddd 0 {vddd}", "vss vss 0 0",
              f"vrefp rp 0 {HIGH}", f"rrp rp vrefp {R_REF}",
              f"vrefn rn 0 {LOW}", f"rrn rn vrefn {R_REF}",
              f"xlad vrefp vrefn {taps} vss bf_ladder",
              "xbias vdd vss vbn vbp vbs vss bf_bias",
              "", "* CLOCK through 50 ohm and the clock tree",
              clock, "rclk ck clk 50", "xclk vddd vss clk clk_s clk_e vss pd_bias bf_clk",
              "* the encoder's output register on CLK_E"]
    for b in range(5):
        lines.append(f"xr{b} clk_e vss vddd vss vss vddd vddd r{b} sky130_fd_sc_hd__dfrtp_1")
    lines += ["", "* WIRE LOADS (the top level's; VIN's shared by the 31 inputs)",
              "cw_clks clk_s vss 80f", "cw_vbn vbn vss 60f", "cw_vbp vbp vss 60f",
              "cw_vbs vbs vss 60f", "", f"* INPUTS, each on its own source through {r_in:g} ohm"]
    for k in range(1, SLICES + 1):
        lines += [source(k), f"rin{k} vs{k} in{k} {r_in:g}", f"cw_in{k} in{k} vss 2.6f"]
    # One encoder gate input of three: Q's load does not reach the decision, and the
    # other two would make the run a third slower.
    lines += ["", "* LOADS OF Q: wire and an encoder gate input"]
    for k in range(1, SLICES + 1):
        lines += [f"cw_q{k} q{k} vss 5f", f"xq{k} q{k} vss vss vddd vddd qb{k} sky130_fd_sc_hd__inv_1"]
    return "\n".join(lines)


def search_pwl(k) -> str:
    """VIN of slice k in a search transient, from its .params."""
    e, s = EDGES, f"{SLEW:.6g}"
    tp = f"tp{k}"
    below = f"min({tp}-{LOW},{SWING})"     # the ramps' reach on each side of the tap
    above = f"min({HIGH}-{tp},{SWING})"
    pts = [
        ("0", f"{{{tp}+ov{k}}}"),
        (_ns(e[1] + T_MOVE - T_EDGE / 2), f"{{{tp}+ov{k}}}"),
        (_ns(e[1] + T_MOVE + T_EDGE / 2), f"{{{tp}-{below}}}"),
        (f"{{{e[2]:.6g}+dr{k}-{below}/{s}}}", f"{{{tp}-{below}}}"),
        (f"{{{e[2]:.6g}+dr{k}+{above}/{s}}}", f"{{{tp}+{above}}}"),
        (f"{{{e[3]:.6g}+df{k}-{above}/{s}}}", f"{{{tp}+{above}}}"),
        (f"{{{e[3]:.6g}+df{k}+{below}/{s}}}", f"{{{tp}-{below}}}"),
    ]
    return f"vin{k} vs{k} 0 pwl(" + " ".join(f"{t} {v}" for t, v in pts) + ")"


def search_deck(header, netlist, cells) -> str:
    """Successive approximation of every slice's static trip point (E2, VIN held
    at the candidate from the operating point on) and of the instants at which a
    rising (E3) and a falling (E4) ramp of SLEW cross it, each against the bench CLK
    edge. The first decision after the operating point is erratic by about 2 mV
    (the SR latches start balanced), so E1 only precedes E2."""
    highs = [(t, t + 0.5e-9) for t in FLUSH] + [(E1_RISE, EDGES[0] + TCLK / 2)]
    highs += [(t, t + TCLK / 2) for t in EDGES[1:]]
    points = ["0 0"]
    for rise, fall in highs:
        points += [f"{_ns(rise - T_EDGE / 2)} 0", f"{_ns(rise + T_EDGE / 2)} {{vddd}}",
                   f"{_ns(fall - T_EDGE / 2)} {{vddd}}", f"{_ns(fall + T_EDGE / 2)} 0"]
    clock = f"vclk ck 0 pwl({' '.join(points)})"
    params = [f".param tp{k}={LOW + 0.02 * k:.4f} ov{k}=0 dr{k}={DELAY_CENTRE:.6g} "
              f"df{k}={DELAY_CENTRE:.6g}" for k in range(1, SLICES + 1)]
    # In the ADC one 50 ohm source drives 31 inputs, and VIN at the pins lags it (by
    # 0.16 ns at tt): each input here gets its share, 31 x 50 ohm, so that the delays
    # count from the bench source as the ADC's do.
    body = _circuit(header, netlist, cells, clock, search_pwl, R_SRC * SLICES)
    reads = {"qo": EDGES[2], "qr": EDGES[3], "qf": T_STOP}
    ctl = ["set num_threads=1", "op"]
    for k in range(1, SLICES + 1):
        ctl += [f"let tap = v(t{k})", f'set tp{k} = "$&tap"', f"alterparam tp{k} = $tp{k}",
                f"set ov{k} = 0", f"set dr{k} = {DELAY_CENTRE:.6g}", f"set df{k} = {DELAY_CENTRE:.6g}"]
    ctl += [f"set so = {OFFSET_STEP:.6g}", f"set sd = {DELAY_STEP:.6g}", "set nd = 0",
            f"repeat {DECISIONS}"]
    for k in range(1, SLICES + 1):
        ctl += [f"  alterparam {n}{k} = ${n}{k}" for n in ("ov", "dr", "df")]
    ctl += ["  reset", f"  tran 100p {_ns(T_STOP)} 0 1n"]
    for k in range(1, SLICES + 1):
        ctl += [f"  meas tran {q}{k} find v(q{k}) at={_ns(t - READ_EARLY)}" for q, t in reads.items()]
        ctl.append(f"  meas tran td{k} find v(t{k}) at={_ns(EDGES[1])}")
    for k in range(1, SLICES + 1):
        ctl += [
            # decided 1: the trip point lies lower
            f"  let x = $ov{k} + $so", f"  if qo{k} gt vh", f"    let x = $ov{k} - $so", "  end",
            f'  set ov{k} = "$&x"',
            # decided 1 on the rising ramp: it may cross later
            f"  let x = $dr{k} - $sd", f"  if qr{k} gt vh", f"    let x = $dr{k} + $sd", "  end",
            f'  set dr{k} = "$&x"',
            f"  let x = $df{k} + $sd", f"  if qf{k} gt vh", f"    let x = $df{k} - $sd", "  end",
            f'  set df{k} = "$&x"',
        ]
    ctl += ["  let x = $so/2", '  set so = "$&x"', "  let x = $sd/2", '  set sd = "$&x"',
            "  let x = $nd + 1", '  set nd = "$&x"', "end"]
    ctl += [f'echo "SLICE {k} $tp{k} $&td{k} $ov{k} $dr{k} $df{k}"' for k in range(1, SLICES + 1)]
    ctl.append('echo "DECISIONS $nd"')
    save = " ".join(f"v(q{k}) v(t{k})" for k in range(1, SLICES + 1))
    return ("binflash model blocks: trip points and aperture delays of 31 slices\n"
            + "\n".join(params) + "\n.csparam vh={vddd/2}\n" + body
            + f"\n\n.options klu\n.save {save}\n\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")


def noise_deck(header, netlist, cells) -> str:
    """.noise of the preamplifiers of NOISE_SLICES at their taps (CLK low, the latch
    in reset as the load), and of one latch alone in its integration phase, as the
    noise bench does for one slice."""
    params = [f".param tn{k}={LOW + 0.02 * k:.4f}" for k in range(1, SLICES + 1)]
    body = _circuit(header, netlist, cells, "vclk ck 0 dc 0",
                    lambda k: f"vin{k} vs{k} 0 dc {{tn{k}}} ac 1", R_SRC)
    # CLK is held low, so nothing clocks bf_clk's PD synchroniser here: its flops are set
    # to the state that PD low clocks into them, not left to the solver.
    fixture = """
.nodeset v(xclk.pd_s1)=0 v(xclk.pd_s2)=0 v(xclk.pd_s3)=0
* LATCH ALONE: CLK high, inputs at the preamplifier's output common mode, the
* integration phase held with DN and DP at VDD - 0.3 V through 0 V current senses
vlp lps 0 dc {vcm} ac 1
vln lns 0 dc {vcm}
rlp lps lp 50
rln lns ln 50
vckh ckh 0 dc {vddd}
rckh ckh ckha 50
xckh ckha vss vss vddd vddd clkh sky130_fd_sc_hd__clkbuf_4
xlt vdd vddd vss lp ln clkh qt bf_latch
xqt qt vss vss vddd vddd qtb sky130_fd_sc_hd__inv_1
vhdn hdn 0 dc {vdd-0.3}
vhdp hdp 0 dc {vdd-0.3}
vsdn xlt.dn hdn dc 0
vsdp xlt.dp hdp dc 0
* differential current as a voltage, 1 kohm (measurement only)
hsn idn 0 vsdn 1k
hsp idd idn vsdp -1k
"""
    ctl = ["set num_threads=1", "op"]
    for k in range(1, SLICES + 1):
        ctl += [f"let tap = v(t{k})", f'set tn{k} = "$&tap"', f"alterparam tn{k} = $tn{k}"]
    ctl += ["let cm = (v(xs16.outp) + v(xs16.outn))/2", 'set cm = "$&cm"', "alterparam vcm = $cm",
            "let ru = (v(vrefp) - v(vrefn))/32/(-i(vrefp))", 'set ru = "$&ru"', "reset"]
    # 10 points a decade from 1 kHz: index 30 is 1 MHz. Each .noise makes two plots,
    # the spectra (noise1, noise3, ...) and the totals (noise2, noise4, ...).
    for j, k in enumerate(NOISE_SLICES, start=1):
        ctl += [f"noise v(xs{k}.outp,xs{k}.outn) vin{k} dec 10 1k 10g",
                f"setplot noise{2 * j - 1}",
                "let gain = onoise_spectrum[30]/inoise_spectrum[30]", 'set gain = "$&gain"',
                f"setplot noise{2 * j}", f'echo "NOISE {k} $&onoise_total $gain $tn{k}"']
    n = 2 * len(NOISE_SLICES)
    # the ladder's resistors must make noise: T16's density against 4kT R_th at 1 MHz
    ctl += ["noise v(t16) vin16 dec 10 1e5 1e7", f"setplot noise{n + 1}",
            "let ratio = onoise_spectrum[10]/sqrt(4*1.380649e-23*300*(16*$ru + 10)/2)",
            'echo "LADDER $&ratio"',
            "noise v(idd) vlp dec 10 1k 10g", f"setplot noise{n + 4}", 'echo "LATCH $&inoise_total"']
    # Newton gets 400 iterations before gmin stepping (100 by default). The ss_cold
    # mismatch sample whose operating point had run past the time-out then converged
    # directly, 33 s against 162 s, every printed figure the same (run by hand); most
    # runs still need gmin stepping.
    return ("binflash model blocks: input-referred noise of the slices, an estimate from .noise\n"
            + "\n".join(params) + "\n.param vcm=0.8\n" + body + "\n" + fixture
            + "\n.options itl1=400\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")


_NUM = r"([-+0-9.eE]+)"


def parse_search(log: str) -> dict:
    """{tap, offset, delay_rise, delay_fall} arrays (V, s) from a search log."""
    rows = re.findall(rf"^SLICE (\d+) {_NUM} {_NUM} {_NUM} {_NUM} {_NUM}\s*$", log, re.M)
    nd = re.findall(r"^DECISIONS (\d+)\s*$", log, re.M)
    if len(nd) != 1 or int(nd[0]) != DECISIONS:
        raise MeasureError(f"the search made {nd[0] if nd else 'no'} decisions of {DECISIONS}")
    if sorted(int(r[0]) for r in rows) != list(range(1, SLICES + 1)):
        raise MeasureError(f"{len(rows)} slice lines in the search log, {SLICES} expected")
    a = np.array([[float(x) for x in r[1:]] for r in sorted(rows, key=lambda r: int(r[0]))])
    tp, td, ov, dr, df = a.T
    # every decision one way: the figure may lie beyond the search's reach
    reach_v = OFFSET_STEP * (2 - 2.0 ** (2 - DECISIONS))
    reach_t = DELAY_STEP * (2 - 2.0 ** (2 - DECISIONS))
    for name, v, lim in (("trip point", ov, reach_v), ("rising delay", dr - DELAY_CENTRE, reach_t),
                         ("falling delay", df - DELAY_CENTRE, reach_t)):
        out = np.flatnonzero(np.abs(v) > lim)
        if out.size:
            raise MeasureError(f"{name} of slice {out[0] + 1} at the end of its search range")
    return {"tap": td, "offset": tp + ov - td,
            "delay_rise": dr + ov / SLEW, "delay_fall": df - ov / SLEW}


def parse_noise(log: str, taps) -> np.ndarray:
    """Input-referred noise (V rms) of every slice: preamplifier and latch over the
    preamplifier's gain, interpolated along the taps between NOISE_SLICES."""
    rows = {int(r[0]): [float(x) for x in r[1:]]
            for r in re.findall(rf"^NOISE (\d+) {_NUM} {_NUM} {_NUM}\s*$", log, re.M)}
    if sorted(rows) != sorted(NOISE_SLICES):
        raise MeasureError(f"noise of slices {sorted(rows)}, expected {list(NOISE_SLICES)}")
    ladder = re.findall(rf"^LADDER {_NUM}\s*$", log, re.M)
    latch = re.findall(rf"^LATCH {_NUM}\s*$", log, re.M)
    if len(ladder) != 1 or len(latch) != 1:
        raise MeasureError("the noise log lacks the ladder check or the latch's noise")
    if not 0.7 < float(ladder[0]) < 1.4:
        raise MeasureError(f"the ladder's resistors make no noise in .noise (ratio {ladder[0]})")
    vl = float(latch[0])
    ks = sorted(rows)
    out = np.array([rows[k][0] for k in ks])
    gain = np.array([rows[k][1] for k in ks])
    if np.any(gain < 1) or np.any(out <= 0):
        raise MeasureError(f"preamplifier gain {gain.min():.3g} or noise {out.min():.3g}: no valid .noise")
    vn = np.sqrt(out ** 2 + vl ** 2) / gain
    taps = np.asarray(taps, dtype=float)
    return np.interp(taps, taps[np.array(ks) - 1], vn)


def simulate(env, work, timeout=1200.0):
    """Both block simulations in work/, one after the other. Returns (SliceParams,
    {deck: seconds})."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    search = search_deck(header, netlist, work / "hd_cells.spice")
    noise = noise_deck(header, netlist, work / "hd_cells.spice")
    kit = Path(env.get("PDK_ROOT", "/opt/pdk")) / KIT_HD
    hd_cells(netlist, [search, noise], kit, work / "hd_cells.spice")
    seconds = {}
    t0 = time.time()
    found = parse_search(run_deck(work, "model_search", search, timeout))
    seconds["search"] = time.time() - t0
    t0 = time.time()
    vn = parse_noise(run_deck(work, "model_noise", noise, timeout), found["tap"])
    seconds["noise"] = time.time() - t0
    return SliceParams(noise=vn, **found), seconds


def write_params(path, p: SliceParams) -> None:
    """The model's slice file: k, tap (V), offset (V), noise (V rms), rising and
    falling aperture delays (ns), one slice a line."""
    with open(path, "w") as f:
        for k in range(SLICES):
            f.write(f"{k + 1} {p.tap[k]:.7f} {p.offset[k]:.7f} {p.noise[k]:.7e} "
                    f"{p.delay_rise[k] * 1e9:.6f} {p.delay_fall[k] * 1e9:.6f}\n")


def read_params(path) -> SliceParams:
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"{path}: unparsable ({exc})") from None
    if a.shape != (SLICES, 6) or list(a[:, 0]) != list(range(1, SLICES + 1)):
        raise MeasureError(f"{path}: {a.shape[0]} rows of {a.shape[1]}, expected {SLICES} of 6")
    return SliceParams(tap=a[:, 1], offset=a[:, 2], noise=a[:, 3],
                       delay_rise=a[:, 4] * 1e-9, delay_fall=a[:, 5] * 1e-9)


def environment(names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")) -> dict:
    env = dict(os.environ)
    for n in names:
        if not env.get(n):
            raise MeasureError(f"${n} is not set (run through signoff sim/run)")
    return env
