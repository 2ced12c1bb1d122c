"""xschem's netlist of a bench of benches/, for the tests that run a bench's own code."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def env():
    e = dict(os.environ, PDK="ihp-sg13g2")
    e.setdefault("PDK_ROOT", "/opt/pdk")
    return e


def netlist(folder: Path, bench: str) -> Path:
    """benches/BENCH.sch netlisted by xschem into FOLDER; fails without xschem or a netlist."""
    for tool in ("xschem", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH: the {bench} bench's tests cannot run"
    run = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "design" / "xschemrc"),
         "-o", str(folder), str(ROOT / "benches" / f"{bench}.sch")],
        capture_output=True, text=True, env=env(), cwd=ROOT)
    out = folder / f"{bench}.spice"
    assert out.is_file(), f"xschem wrote no netlist of benches/{bench}.sch:\n{run.stdout}{run.stderr}"
    return out


def control_block(folder: Path, bench: str) -> str:
    """The .control ... .endc block of benches/BENCH.sch, from xschem's netlist."""
    lines = netlist(folder, bench).read_text().splitlines()
    starts = [i for i, l in enumerate(lines) if l.strip().lower() == ".control"]
    ends = [i for i, l in enumerate(lines) if l.strip().lower() == ".endc"]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0], \
        f"the {bench} bench's netlist must hold one .control ... .endc block"
    return "\n".join(lines[starts[0]:ends[0] + 1]) + "\n"
