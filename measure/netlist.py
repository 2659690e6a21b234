"""Transistors of one .subckt in a SPICE netlist, schematic or extracted."""
from pathlib import Path

from .errors import MeasureError


def subckt_devices(netlist, cell):
    """[(instance, [nodes upper-case], model)] of the kit fets in .subckt CELL."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines, cur = [], ""
    for ln in path.read_text().splitlines():
        if ln.startswith("+"):
            cur += " " + ln[1:]
        else:
            if cur:
                lines.append(cur)
            cur = ln
    lines.append(cur)

    out, inside, found = [], False, False
    for ln in lines:
        f = ln.split()
        if not f:
            continue
        if f[0].lower() == ".subckt" and len(f) > 1 and f[1].lower() == cell.lower():
            inside = found = True
            continue
        if inside and f[0].lower().startswith(".ends"):
            break
        if inside and f[0][0].lower() == "x":
            model = next((t for t in f[1:] if "fet_01v8" in t.lower() and "=" not in t), None)
            if model:
                i = f.index(model)
                out.append((f[0], [n.upper() for n in f[1:i]], model))
    if not found:
        raise MeasureError(f"no .subckt {cell} in {path}")
    if not out:
        raise MeasureError(f"no transistor of .subckt {cell} found in {path}")
    return out


def probe(slice_path, instance, model):
    """ngspice path of a kit fet's inner model instance inside the instance slice_path."""
    base = model.split("__")[-1].lower()
    return f"@m.{slice_path}.{instance.lower()}.msky130_fd_pr__{base}"


def find_devices(devs, kind, gate, node):
    """Devices of subckt_devices() of kind nfet/pfet with this gate and node on a drain
    or source: one in a schematic, one or more pieces in an extracted netlist, which
    may name either end the drain."""
    hits = [d for d in devs if kind in d[2].lower() and d[1][1] == gate.upper()
            and node.upper() in (d[1][0], d[1][2])]
    if not hits:
        raise MeasureError(f"no {kind} with gate {gate} and {node} on a drain or source")
    return hits
