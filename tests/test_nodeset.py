# canvey nodeset and benches/bias.sh; the full tables of build/tables and the bias bench's
# netlist (make netlist) are needed, and without xschem and ngspice these tests fail

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import bench_netlist
from canvey import cli, nodeset, predict, tables

ROOT = Path(__file__).resolve().parent.parent
BENCH_DECK = ROOT / "build" / "benches" / "bias.spice"
SCRIPT = ROOT / "benches" / "bias.sh"
STEPPING = re.compile(r"gmin stepping|source stepping|transient op", re.I)


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    return bench_netlist.cell_netlist(tmp_path_factory.mktemp("cell"))


def inner_nets(text):
    """Every net below .subckt ofcc that is not a port, by its schematic path."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": [w.lower() for w in words[2:]], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name]["lines"].append(words)

    def walk(cell, prefix):
        found = set()
        for words in cells[cell]["lines"]:
            nets = [w.lower() for w in words[1:] if "=" not in w]
            child, ports = nets[-1], nets[:-1]
            if words[0][0] in "xX" and child in cells:
                found |= walk(child, f"{prefix}{words[0].lower()}.")
            found |= {f"{prefix}{net}" for net in ports if net not in cells[cell]["ports"]}
        return found

    return walk("ofcc", "") - {"0", "gnd"}


def test_every_inner_net_of_the_schematic_has_a_voltage(cell):
    assert inner_nets(cell.read_text()) == set(nodeset.NETS) | set(nodeset.OWN_NETS)


def test_schematic_netlist_keeps_the_paths(cell):
    names = nodeset.netlist_names(cell)
    assert names["x1.xbx.f2"] == "x1.xbx.f2" and names["vbn"] == "vbn" and len(names) == 46


def test_extraction_gets_flat_names_and_only_those_it_holds(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* extracted\n.subckt ofcc Y X W ZP ZN IBM VDD VSS\n"
                    "X0 x1_xbx_f2 vbn x1_xbx_tail__a_72_850t4 VSS sg13_lv_nmos w=4u l=1u\n"
                    "X1 x1_xbx_f2__a_1t0 x2_br VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert nodeset.netlist_names(path) == {"vbn": "vbn", "x2.br": "x2_br", "x1.xbx.f2": "x1_xbx_f2"}


def test_cell_that_names_no_inner_net_gets_no_nodeset(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ofcc Y X W ZP ZN IBM VDD VSS\nX0 a_1_2 a_3_4 VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert nodeset.netlist_names(path) == {}
    assert nodeset.lines({"vbn": 0.4}, {}) == ""


@pytest.mark.parametrize("text", [None, "* no cell\nR1 a b 1k\n", b"\xff\xfe\x00garbled"], ids=["missing", "no_cell", "garbled"])
def test_missing_or_garbled_netlist_fails(tmp_path, text):
    path = tmp_path / "cells.spice"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(nodeset.NodesetError):
        nodeset.netlist_names(path)


def test_lines_in_tenths_of_a_millivolt():
    text = nodeset.lines({"vbn": 0.41234, "x1.xbx.f2": 0.9}, {"vbn": "vbn", "x1.xbx.f2": "x1_xbx_f2"}, per_line=1)
    assert text == ".nodeset v(xdut.vbn)=0.4123\n+ v(xdut.x1_xbx_f2)=0.9000\n"


def test_rppd_midpoint_and_ibm_copy_against_hand_figures():
    # rbm is half of br (two equal bars), and MIB carries the IBM copy's current at ib1
    found = nodeset.voltages("tt", 27.0, 1.08)
    assert found["x2.rbm"] == pytest.approx(found["x2.br"] / 2, rel=1e-12)
    assert 0 < found["x2.ib1"] < found["vcn"]


def bench_op(folder, corner, temp, vdd, cell):
    """ngspice's op of the bias bench on the schematic from the nodesets, and its log."""
    mos, res = predict.CORNERS[corner]
    body = bench_netlist.netlist(folder, "bias").read_text()
    body = re.sub(r"(?ims)^\.subckt.*?^\.ends\s*$", "", body)
    body = re.sub(r"(?ims)^\.control.*?^\.endc\s*$", "", body)
    body = re.sub(r"(?im)^\.(lib|end)\b.*$", "", body)
    found = nodeset.voltages(corner, temp, vdd)
    deck = (f"* bias bench op\n.lib cornerMOSlv.lib mos_{mos}\n.lib cornerRES.lib res_{res}\n.temp {temp:g}\n"
            f".include {cell}\n{body}\n.param vdd={vdd}\n" + nodeset.lines(found, nodeset.netlist_names(cell)) +
            ".control\nset num_threads=1\noption rshunt=1e13 reltol=1e-5\nop\nprint all\n.endc\n.end\n")
    (folder / "op.spice").write_text(deck)
    shutil.copy(Path(bench_netlist.env()["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    run = subprocess.run(["ngspice", "-b", "op.spice"], capture_output=True, text=True, cwd=folder,
                         env=bench_netlist.env())
    assert run.returncode == 0, run.stdout + run.stderr
    simulated = {m[1].lower(): float(m[2]) for m in re.finditer(r"^([\w.]+) = (\S+)", run.stdout, re.M)}
    return found, simulated, run.stdout + run.stderr


@pytest.mark.parametrize("corner, temp", [("ss_rhi", -40.0), ("ff_rlo", 125.0)])
def test_nodesets_against_an_ngspice_op_of_the_bench(tmp_path, cell, corner, temp):
    # the two ends of the bias current; the worst net is 15 mV off at ss_rhi, -40 C and
    # 29 mV at ff_rlo, 125 C (the folds' f2)
    found, simulated, out = bench_op(tmp_path, corner, temp, 1.08, cell)
    assert not STEPPING.search(out), out
    for net, volts in found.items():
        assert f"xdut.{net}" in simulated, out
        assert volts == pytest.approx(simulated[f"xdut.{net}"], abs=0.04), net


# the command line

def test_cli_writes_the_file(tmp_path, cell):
    out = tmp_path / "nodeset.spice"
    code = cli.main(["nodeset", "--corner", "tt", "--temp", "-40", "--vdd", "1.08", "--netlist", str(cell),
                     "--out", str(out)])
    text = out.read_text()
    assert code == 0 and text.startswith("* nodesets of xdut: canvey's predicted op at tt, -40 C, 1.08 V, 46 of 46")
    assert text.count("v(xdut.") == 46 and "v(xdut.x1.xbw.tail)=" in text


@pytest.mark.parametrize("option, value, says", [
    ("--corner", "ss", "--corner ss is not a corner"),
    ("--temp", "0", "--temp 0 C has no table"),
    ("--vdd", "1.33", "--vdd 1.33 V is outside"),
    ("--vdd", "1.07", "--vdd 1.07 V is outside"),
])
def test_cli_refuses_a_point_outside_the_specification(tmp_path, capsys, cell, option, value, says):
    asked = {"--corner": "tt", "--temp": "27", "--vdd": "1.08", option: value}
    out = tmp_path / "nodeset.spice"
    code = cli.main(["nodeset", *[x for pair in asked.items() for x in pair], "--netlist", str(cell),
                     "--out", str(out)])
    assert code == 1 and says in capsys.readouterr().err and not out.exists()


def test_cli_with_a_truncated_table_fails(tmp_path, capsys, cell):
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in tables.OUT.glob("*.npz"):
        (folder / path.name).symlink_to(path)
    (folder / "nmos_tt_27.npz").unlink()
    (folder / "nmos_tt_27.npz").write_bytes((tables.OUT / "nmos_tt_27.npz").read_bytes()[:1000])
    out = tmp_path / "nodeset.spice"
    code = cli.main(["nodeset", "--corner", "tt", "--temp", "27", "--vdd", "1.08", "--netlist", str(cell),
                     "--out", str(out), "--tables", str(folder)])
    assert code == 1 and "nmos_tt_27.npz: truncated" in capsys.readouterr().err and not out.exists()


# benches/bias.sh as signoff runs it, here on the schematic at tt, 27 C

def run_script(folder, cell, **changes):
    assert BENCH_DECK.is_file(), "no build/benches/bias.spice: run make netlist"
    (folder / "header.spice").write_text("* tt temp=27\n.lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n"
                                         ".temp 27\n.param vdd=1.2\n")
    shutil.copy(cell, folder / "cells.spice")
    shutil.copy(Path(bench_netlist.env()["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    environment = dict(bench_netlist.env(), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27.0", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SPICE_USERINIT_DIR=str(folder))
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    run = subprocess.run(["bash", str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=environment)
    figures = dict(re.findall(r"^(ibias_ua|ibias_dev_pct) = (\S+)$", run.stdout, re.M))
    return run.returncode, figures, run.stdout + run.stderr


def test_script_runs_the_bench_from_the_nodesets(tmp_path, cell):
    code, figures, out = run_script(tmp_path, cell)
    assert code == 0 and set(figures) == {"ibias_ua", "ibias_dev_pct"}, out
    assert 0.9 < float(figures["ibias_ua"]) < 1.2 and 0 < float(figures["ibias_dev_pct"]) < 5, out
    assert not STEPPING.search(out), out
    assert (tmp_path / "run.sp").read_text().startswith("* bias at tt, 27.0 C")
    assert (tmp_path / "run.log").is_file() and "v(xdut.x1.xbx.f2)=" in (tmp_path / "nodeset.spice").read_text()


def test_script_without_its_netlist_fails(tmp_path, cell):
    code, figures, out = run_script(tmp_path, cell, SIGNOFF_NETLIST=None)
    assert code != 0 and not figures and "SIGNOFF_NETLIST is not set" in out


def test_script_on_a_garbled_netlist_fails(tmp_path, cell):
    garbled = tmp_path / "garbled.spice"
    text = cell.read_text()
    assert "XMB1 vbn vbn VSS VSS sg13_lv_nmos" in text
    garbled.write_text(text.replace("XMB1 vbn vbn VSS VSS sg13_lv_nmos", "XMB1 vbn vbn"))
    code, figures, out = run_script(tmp_path, cell, SIGNOFF_NETLIST=str(garbled))
    assert code != 0 and not figures, out
