from pathlib import Path

from .errors import MeasureError

KIT_HD = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def subckt_names(text: str) -> set:
    return {ln.split()[1].lower() for ln in text.splitlines()
            if ln.lower().startswith(".subckt") and len(ln.split()) > 1}


def used_hd_cells(text: str) -> set:
    used = set()
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][0] in "xX" and f[-1].lower().startswith("sky130_fd_sc_hd__"):
            used.add(f[-1].lower())
    return used


def hd_cells(leaf_netlist, texts, kit, out) -> Path:
    """Write to out each sky130_fd_sc_hd cell that texts or the leaf netlist
    instantiate and the leaf netlist does not define, copied from the kit's SPICE."""
    leaf = Path(leaf_netlist).read_text()
    used = used_hd_cells(leaf)
    for text in texts:
        used |= used_hd_cells(text)
    need = used - subckt_names(leaf)
    blocks, current = {}, None
    for ln in Path(kit).read_text().splitlines():
        f = ln.split()
        if f and f[0].lower() == ".subckt":
            current = f[1].lower()
            blocks[current] = [ln] if current in need else None
        elif current is not None:
            if blocks[current] is not None:
                blocks[current].append(ln)
            if f and f[0].lower() == ".ends":
                current = None
    absent = sorted(c for c in need if not blocks.get(c))
    if absent:
        raise MeasureError(f"kit cells not found in {kit}: {', '.join(absent)}")
    out = Path(out)
    out.write_text(f"* sky130_fd_sc_hd cells not in the leaf netlist, from {kit}\n"
                   + "\n".join("\n".join(blocks[c]) for c in sorted(need)) + "\n")
    return out
