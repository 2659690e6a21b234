"""flow/json2spice.py: Yosys JSON to SPICE of kit cells, on a toy netlist."""
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

KIT = """.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB p
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB n
.ends
"""


def toy(cells):
    bits = {"clk": [2], "rst_n": [3], "therm": list(range(10, 41)), "d": list(range(50, 55))}
    ports = {n: {"direction": "output" if n == "d" else "input", "bits": b} for n, b in bits.items()}
    return {"modules": {"bf_encoder": {"ports": ports, "cells": cells, "netnames": {}}}}


def run(tmp_path, cells):
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "n.json").write_text(json.dumps(toy(cells)))
    return subprocess.run([sys.executable, str(ROOT / "flow/json2spice.py"), str(tmp_path / "n.json"),
                           str(tmp_path / "kit.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)


def test_pins_in_kit_order_power_and_constants(tmp_path):
    cells = {
        "a": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [10], "B": ["1"], "Y": [60]}},
        "f": {"type": "sky130_fd_sc_hd__dfrtp_1",
              "connections": {"CLK": [2], "D": [60], "RESET_B": [3], "Q": [50]}},
    }
    r = run(tmp_path, cells)
    assert r.returncode == 0, r.stderr
    out = (tmp_path / "out.spice").read_text().splitlines()
    assert "generated" in out[0].lower()
    sub = next(ln for ln in out if ln.startswith(".subckt"))
    assert sub.split()[1:6] == ["bf_encoder", "VPWR", "VGND", "clk", "rst_n"]
    inst = [ln.split() for ln in out if ln.startswith("X")]
    assert inst[0] == ["X0", "therm_0", "VPWR", "VGND", "VGND", "VPWR", "VPWR", "n60", "sky130_fd_sc_hd__nand2_1"]
    assert inst[1] == ["X1", "clk", "n60", "rst_n", "VGND", "VGND", "VPWR", "VPWR", "d_0", "sky130_fd_sc_hd__dfrtp_1"]


def test_unknown_cell_and_undefined_bit_fail(tmp_path):
    r = run(tmp_path, {"a": {"type": "sky130_fd_sc_hd__nokit_1", "connections": {"A": [10]}}})
    assert r.returncode != 0 and "not in the kit" in r.stderr + r.stdout
    r = run(tmp_path, {"a": {"type": "sky130_fd_sc_hd__nand2_1",
                             "connections": {"A": ["x"], "B": [10], "Y": [60]}}})
    assert r.returncode != 0 and "undefined" in r.stderr + r.stdout
