import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^t_1k_db = (\S+)$", re.M)


def make(*args, **env):
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2", **env})


@pytest.fixture(scope="module")
def measured():
    result = make("loop-gain")
    assert result.returncode == 0, result.stdout + result.stderr
    found = FIGURE.search(result.stdout)
    assert found, result.stdout
    return float(found[1])


def injected(folder: Path) -> tuple[float, float]:
    # second method: a 0 V source with the ac drive in series between X and the cut input,
    # whose gate draws nothing, so T = -V(x) / V(xfb)
    cut = (ROOT / "build" / "loop-gain" / "ofcc_t.spice").read_text()
    assert cut.count("Lfb X xfb 1G\nCfb xfb VSS 1\n") == 1
    (folder / "ofcc_t.spice").write_text(cut.replace("Lfb X xfb 1G\nCfb xfb VSS 1\n", "Vinj xfb X dc 0 ac 1\n"))
    deck = (ROOT / "benches" / "loop_gain.sp").read_text()
    deck = deck[:deck.index(".control")].replace("Vy y vmid dc 0 ac 1", "Vy y vmid dc 0")
    deck = deck.replace("Vys ys vmid dc 0 ac 1", "Vys ys vmid dc 0")
    deck += "\n".join([".control", "set num_threads=1", "ac lin 1 1k 1k",
                       "let t = -v(x) / v(xdut.x1.xfb)", "let t_db = db(t)", "let t_deg = 180 / pi * cph(t)",
                       'echo "t_db = $&t_db"', 'echo "t_deg = $&t_deg"', ".endc", ".end", ""])
    (folder / "injected.sp").write_text(deck)
    shutil.copy(ROOT / "design" / "ofcc.param", folder)
    shutil.copy(KIT / ".spiceinit", folder)
    run = subprocess.run(["ngspice", "-b", "injected.sp"], cwd=folder, capture_output=True, text=True)
    db = re.search(r"^t_db = (\S+)$", run.stdout, re.M)
    deg = re.search(r"^t_deg = (\S+)$", run.stdout, re.M)
    assert run.returncode == 0 and db and deg, run.stdout[-2000:] + run.stderr[-2000:]
    return float(db[1]), float(deg[1])


def test_loop_gain_agrees_with_voltage_injection(measured, tmp_path):
    db, deg = injected(tmp_path)
    # a factor of 2 is 6 dB; the two methods differ only by the break's 1 GH at 1 kHz
    assert abs(measured - db) < 0.5, (measured, db)
    log = (ROOT / "build" / "loop-gain" / "loop_gain.log").read_text()
    phase = float(re.search(r"^t_1k_deg = (\S+)$", log, re.M)[1])
    assert abs(phase - deg) < 3, (phase, deg)


def margin_injected(folder: Path, node: str, inner: str) -> tuple[float, float]:
    """The unity-gain frequency and phase margin of T = -V(node) / V(inner) by the voltage
    injection of injected(), from an ac sweep and interpolated."""
    deck = (folder / "injected.sp").read_text()
    sweep = "\n".join([".control", "set num_threads=1", "ac dec 200 1meg 100meg",
                       f"let t = -v({node}) / v({inner})", "wrdata t.txt db(t) 180/pi*cph(t)", ".endc", ".end", ""])
    (folder / "margin.sp").write_text(deck[:deck.index(".control")] + sweep)
    run = subprocess.run(["ngspice", "-b", "margin.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    rows = [[float(x) for x in line.split()] for line in (folder / "t.txt").read_text().splitlines()]
    for (f1, db1, _, deg1), (f2, db2, _, deg2) in zip(rows, rows[1:]):
        if db1 >= 0 > db2:
            share = db1 / (db1 - db2)
            return f1 + share * (f2 - f1), 180 + deg1 + share * (deg2 - deg1)
    raise AssertionError("T never falls through 0 dB between 1 and 100 MHz")


def test_phase_margins_agree_with_voltage_injection(measured, tmp_path):
    injected(tmp_path)
    log = (ROOT / "build" / "loop-gain" / "loop_gain.log").read_text()
    figure = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    for node, inner, f_name, pm_name in (("x", "xdut.x1.xfb", "f_unity_hz", "pm_deg"),
                                         ("xs", "xstage.x1.xfb", "f_unity_stage_hz", "pm_stage_deg")):
        frequency, margin = margin_injected(tmp_path, node, inner)
        # a factor of 2 in frequency or a sign in the phase is far outside
        assert figure[f_name] == pytest.approx(frequency, rel=0.03), (f_name, frequency)
        assert abs(figure[pm_name] - margin) < 2, (pm_name, margin)
        assert 30 < margin < 120, (pm_name, margin)


def test_cut_that_misses_the_buffer_fails(tmp_path):
    # a netlist whose X buffer is not 'xbx Y X X ...' leaves nothing to cut
    netlist = (ROOT / "build" / "netlist" / "ofcc.spice").read_text()
    assert netlist.count("\nxbx Y X X ") == 1
    shutil.copytree(ROOT, tmp_path / "copy", ignore=shutil.ignore_patterns("build", ".git", "venv"))
    (tmp_path / "copy" / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "copy" / "build" / "netlist" / "ofcc.spice").write_text(netlist.replace("\nxbx Y X X ", "\nxbx Y X W "))
    result = subprocess.run(["make", "--no-print-directory", "-o", "build/netlist/ofcc.spice", "loop-gain"],
                            cwd=tmp_path / "copy", capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    assert result.returncode != 0
    assert "0 lines 'xbx Y xfb X' in the cut netlist, not one" in result.stdout


def test_missing_netlist_fails(tmp_path):
    shutil.copytree(ROOT, tmp_path / "copy", ignore=shutil.ignore_patterns("build", ".git", "venv"))
    result = subprocess.run(["make", "--no-print-directory", "-o", "build/netlist/ofcc.spice", "loop-gain"],
                            cwd=tmp_path / "copy", capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    assert result.returncode != 0
    assert "t_1k_db" not in result.stdout
    assert "make loop-gain: no netlist build/netlist/ofcc.spice" in result.stdout


def test_follower_off_its_operating_point_gives_no_figure(tmp_path):
    # X held 50 mV off Y by a source in the cut's DC path
    shutil.copytree(ROOT / "build" / "loop-gain", tmp_path / "run")
    cut = (tmp_path / "run" / "ofcc_t.spice").read_text()
    (tmp_path / "run" / "ofcc_t.spice").write_text(cut.replace("Lfb X xfb 1G\n", "Lfb xl xfb 1G\nVoff X xl 0.05\n"))
    run = subprocess.run(["ngspice", "-b", "loop_gain.sp"], cwd=tmp_path / "run", capture_output=True, text=True)
    assert run.returncode != 0
    assert "t_1k_db = " not in run.stdout
    assert "X is not at Y" in run.stdout
