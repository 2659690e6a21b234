"""Run the encoder's Icarus bench and read its figures."""
import re
import subprocess
from pathlib import Path

from .errors import MeasureError

FIGURES = ("failures", "checks", "unknown_after_reset")


def parse_figures(text: str, names=FIGURES) -> dict:
    """Read 'name = integer' lines; raise if any name is missing or repeated."""
    out = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(-?\d+)\s*$", text, re.M)
        if len(hits) != 1:
            raise MeasureError(f"figure '{name}' found {len(hits)} times in the bench output")
        out[name] = int(hits[0])
    return out


def run_encoder_bench(rtl: Path, tb: Path, work: Path, timeout: int = 300) -> dict:
    """Compile and run the bench in work/; return its figures."""
    work = Path(work)
    vvp = work / "encoder_tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(rtl), str(tb)],
                          capture_output=True, text=True, timeout=timeout)
    (work / "iverilog.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise MeasureError(f"iverilog failed ({comp.returncode}): {comp.stderr.strip()[:500]}")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                         timeout=timeout, cwd=work)
    (work / "vvp.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise MeasureError(f"vvp failed ({sim.returncode}): {(sim.stdout + sim.stderr).strip()[-500:]}")
    return parse_figures(sim.stdout)
