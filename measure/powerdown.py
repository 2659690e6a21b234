"""Power-down benches: their fixture, and the figures read from their runs."""

import numpy as np

from .errors import MeasureError
# the same ladder ends, sources and clock as the model's block simulations
from .slices import HIGH, LOW, R_REF, R_SRC, ROOT, SLICES, T_EDGE, TCLK  # noqa: F401

BAND = 0.01                     # wake-up: within 1 % of the final value
DECISIONS = 20
T_DECIDE = 3e-9                 # the decision limit, from CLK_S's rising edge

CLOCK_CELL = "bf_clk"

# The operating point in power-down: PD has been taken by the synchroniser, so
# PD_BIAS is high (the flops' state is otherwise a guess of the solver's).
NODESET_PD = ".nodeset v(pd_bias)={vddd} v(xclk.pd_s1)={vddd} v(xclk.pd_s2)={vddd} v(xclk.pd_s3)={vddd}"

_FET = ("ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' "
        "pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'")


def circuit(header, netlist, cells, whole, vin, clock, pd, probes=False, pd_state=True) -> str:
    """The power-down fixture: ladder, bf_bias, 31 preamplifiers on the bias lines of
    which the slices in 'whole' carry their latch, the clock block with the encoder's
    output register on CLK_E. vin, clock and pd are the bench sources' waveforms."""
    taps = " ".join(f"t{k}" for k in range(1, SLICES + 1))
    lines = [f".include {header}", f".include {netlist}", f".include {cells}",
             f".include {ROOT}/top/bf_ladder.spice", f".include {ROOT}/top/bf_slice.spice",
             "* SLICES AND PREAMPLIFIERS (first, so that their mismatch draws do not move with the fixture)"]
    for k in range(1, SLICES + 1):
        if k in whole:
            lines.append(f"xs{k} vdd vddd vss vin t{k} clk_s vbn vbp vbs q{k} bf_slice")
        else:
            lines.append(f"xp{k} vdd vss vin t{k} op{k} on{k} vbn vbp vbs bf_pre")
    lines += ["", "* SUPPLIES, REFERENCES, LADDER, BIAS",
              "vdd vdd 0 {vdd}", "vddd vddd 0 {vddd}", "vss vss 0 0",
              f"vrefp rp 0 {HIGH}", f"rrp rp vrefp {R_REF:g}",
              f"vrefn rn 0 {LOW}", f"rrn rn vrefn {R_REF:g}",
              f"xlad vrefp vrefn {taps} vss bf_ladder",
              "xbias vdd vss vbn vbp vbs pd_bias bf_bias",
              "", f"* CLOCK AND PD, each through {R_SRC:g} ohm",
              f"vclk ck 0 {clock}", f"rclk ck clk {R_SRC:g}",
              f"vpd pds 0 {pd}", f"rpd pds pd {R_SRC:g}",
              f"xclk vddd vss clk clk_s clk_e pd pd_bias {CLOCK_CELL}",
              NODESET_PD if pd_state else "",
              "* the encoder's output register on CLK_E"]
    for b in range(5):
        lines.append(f"xr{b} clk_e vss vddd vss vss vddd vddd r{b} sky130_fd_sc_hd__dfrtp_1")
    lines += ["", "* WIRE LOADS (the top level's)",
              "cw_vin vin vss 80f", "cw_clks clk_s vss 80f", "cw_vbn vbn vss 60f",
              "cw_vbp vbp vss 60f", "cw_vbs vbs vss 60f",
              "", f"* INPUT through {R_SRC:g} ohm", f"vvin vins 0 {vin}", f"rvin vins vin {R_SRC:g}",
              "", "* LOADS OF Q: wire and an encoder gate input"]
    for k in sorted(whole):
        lines += [f"cw_q{k} q{k} vss 5f", f"xq{k} q{k} vss vss vddd vddd qb{k} sky130_fd_sc_hd__inv_1"]
    if probes:
        # One finger of a tail (M7) on VBN and of a fold source (M1) on VBP, drains held
        # near the tail node's and node A's levels: their currents are a preamplifier's
        # tail and fold currents as the bias lines set them.
        lines += ["", "* PROBES: one finger of M7 and of M1",
                  f"xpt ptd vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2.45 nf=1 {_FET}",
                  "vpt ptd 0 0.6",
                  f"xpf pfd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=11 nf=1 {_FET}",
                  "vpf pfd 0 {0.757*vdd}"]
    return "\n".join(lines) + "\n"


class Unsettled(MeasureError):
    """A waveform still outside its band at the run's end."""


def window_mean(t, y, t0, t1) -> float:
    """Time average of y over [t0, t1] on the simulator's own steps."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.size < 2 or t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s lies outside the run")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    yy = np.interp(grid, t, y)
    return float(np.sum((yy[1:] + yy[:-1]) / 2 * np.diff(grid)) / (t1 - t0))


def settle_time(t, y, final, t0, band=BAND) -> float:
    """Time after t0 from which y stays within band * |final| of final, up to the end
    of the run. Raises if y has not entered the band by the run's last point."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.size < 2 or not np.all(np.isfinite(y)):
        raise MeasureError("settling: the waveform is empty or not finite")
    if final == 0 or not np.isfinite(final):
        raise MeasureError(f"settling: final value {final} gives no band")
    out = np.abs(y - final) > band * abs(final)
    out &= t >= t0
    if out[-1]:
        raise Unsettled(f"settling: {y[-1]:.6g} at the run's end is still outside "
                           f"{band:.0%} of {final:.6g}")
    if not out.any():
        return 0.0
    j = np.nonzero(out)[0][-1]
    # the band's edge between the last point outside and the next one
    edge = final + np.sign(y[j] - final) * band * abs(final)
    f = (edge - y[j]) / (y[j + 1] - y[j])
    return float(t[j] + f * (t[j + 1] - t[j]) - t0)


def rising_edges(t, y, level) -> np.ndarray:
    """Times at which y crosses level upwards (linear between points)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    j = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    return t[j] + (level - y[j]) / (y[j + 1] - y[j]) * (t[j + 1] - t[j])


def decisions(t, clk, dp, dn, level, start, count=DECISIONS, after=T_DECIDE):
    """Each of the first count CLK_S rising edges at or after start: the latch's
    decision (dp - dn) read after seconds. Returns (edge times, decisions)."""
    edges = rising_edges(t, clk, level)
    edges = edges[edges >= start]
    if edges.size < count:
        raise MeasureError(f"{edges.size} clock edges after {start * 1e6:.3f} us, need {count}")
    edges = edges[:count]
    if edges[-1] + after > t[-1]:
        raise MeasureError("the run ends before the last decision")
    d = np.interp(edges + after, t, dp) - np.interp(edges + after, t, dn)
    return edges, d
