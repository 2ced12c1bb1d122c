import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def env():
    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return environment


def netlist(folder: Path, bench: str) -> Path:
    """Fails without xschem, ngspice or a netlist."""
    for tool in ("xschem", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH: the {bench} bench's tests cannot run"
    run = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "design" / "xschemrc"),
         "-o", str(folder), str(ROOT / "benches" / f"{bench}.sch")],
        capture_output=True, text=True, env=env(), cwd=ROOT)
    path = folder / f"{bench}.spice"
    assert path.is_file(), f"xschem wrote no netlist of benches/{bench}.sch:\n{run.stdout}{run.stderr}"
    return path


def param_lines() -> str:
    """The .param lines of design/ofcc.param, with their '+' continuation lines."""
    lines, inside = [], False
    for line in (ROOT / "design" / "ofcc.param").read_text().splitlines():
        if line.lower().startswith(".param"):
            inside = True
        elif not (inside and line.startswith("+")):
            inside = False
            continue
        lines.append(line)
    assert lines, "design/ofcc.param holds no .param line"
    return "\n".join(lines) + "\n"


def cell_netlist(folder: Path) -> Path:
    """design/ofcc.sch as .subckt ofcc, the .param lines first as in build/netlist/ofcc.spice."""
    assert shutil.which("xschem"), "xschem is not on the PATH: the cell cannot be netlisted"
    path = folder / "ofcc.spice"
    path.unlink(missing_ok=True)
    run = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "design" / "xschemrc"),
         "--tcl", "set top_is_subckt 1", "-o", str(folder), str(ROOT / "design" / "ofcc.sch")],
        capture_output=True, text=True, env=env(), cwd=ROOT)
    assert path.is_file(), f"xschem wrote no netlist of design/ofcc.sch:\n{run.stdout}{run.stderr}"
    text = path.read_text()
    assert "IS MISSING" not in text, f"a symbol of design/ofcc.sch is missing:\n{text}"
    assert re.search(r"^\.subckt ofcc Y X W ZP ZN IBM VDD VSS$", text, re.M | re.I), text
    path.write_text(param_lines() + text)
    return path


def control_block(folder: Path, bench: str) -> str:
    lines = netlist(folder, bench).read_text().splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0], \
        f"the {bench} bench's netlist must hold one .control ... .endc block"
    return "\n".join(lines[starts[0]:ends[0] + 1]) + "\n"


def run_fixture(folder: Path, fixture: Path, control: str, params=None, edit=None):
    """Returns (exit code, {figure: printed text}, whole output)."""
    text = Path(fixture).read_text()
    if edit:
        text = edit(text)
    lines = [f".param {name}={value}" for name, value in (params or {}).items()]
    deck = text + "\n" + "\n".join(lines) + "\n" + control + ".end\n"
    (folder / "deck.spice").write_text(deck)
    shutil.copy(Path(env()["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    run = subprocess.run(["ngspice", "-b", "deck.spice"], capture_output=True, text=True,
                         cwd=folder, env=env())
    figures = {}
    for line in run.stdout.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = found.group(2)
    return run.returncode, figures, run.stdout + run.stderr
