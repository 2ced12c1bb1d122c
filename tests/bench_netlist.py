"""xschem's netlist of a bench of benches/, for the tests that run a bench's own code."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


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


def run_fixture(folder: Path, fixture: Path, control: str, params=None, edit=None):
    """Runs FIXTURE with .param overrides placed after it and a bench's .control block.

    Returns (exit code, {figure: printed text}, whole output)."""
    text = Path(fixture).read_text()
    if edit:
        text = edit(text)
    lines = [f".param {k}={v}" for k, v in (params or {}).items()]
    deck = text + "\n" + "\n".join(lines) + "\n" + control + ".end\n"
    (folder / "deck.spice").write_text(deck)
    shutil.copy(Path(env()["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    run = subprocess.run(["ngspice", "-b", "deck.spice"], capture_output=True, text=True,
                         cwd=folder, env=env())
    figures = {}
    for line in run.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = m.group(2)
    return run.returncode, figures, run.stdout + run.stderr
