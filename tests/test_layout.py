import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")
PORTS = ["Y", "X", "W", "ZP", "ZN", "IBM", "VDD", "VSS"]

PARAMS = """\
* trial sizes for the layout tests (not the design)
.param w_pair = 8u
.param l_pair = 0.5u
.param ng_pair = 4
.param w_load = 4u
.param l_load = 1u
.param ng_load = 2
.param w_tail = 6u
.param l_tail = 1u
.param ng_tail = 2
.param w_outp = 6u
.param l_out = 0.5u
.param ng_outp = 3
.param m_outp = 2
.param w_outn = 3u
.param ng_outn = 1
.param w_sw = 0.5u
.param l_sw = 0.13u
.param w_cap = 20u
.param l_cap = 5u
.param ng_cap = 4
.param w_rb = 1u
.param l_rb = 10u
.param w_nb = 2u
.param l_nb = 2u
.param ng_nb = 2
.param rf = 1k
"""

CIRCUIT = """\
.subckt ofcc Y X W ZP ZN IBM VDD VSS
x1 Y X W ZP ZN nbias VDD VSS ofcc_core
x2 IBM nbias VDD VSS ofcc_bias
.ends

.subckt ofcc_core Y X W ZP ZN NB VDD VSS
XM1 net1 Y tail VSS sg13_lv_nmos w={w_pair} l={l_pair} ng={ng_pair} m=1
XM2 net2 X tail VSS sg13_lv_nmos w={w_pair} l={l_pair} ng={ng_pair} m=1
XM3 net1 net1 VDD VDD sg13_lv_pmos w={w_load} l={l_load} ng={ng_load} m=1
XM4 net2 net1 VDD VDD sg13_lv_pmos w={w_load} l={l_load} ng={ng_load} m=1
XM5 tail NB VSS VSS sg13_lv_nmos w={w_tail} l={l_tail} ng={ng_tail} m=1
XM6 X net2 VDD VDD sg13_lv_pmos w={w_outp} l={l_out} ng={ng_outp} m=1
XM7 X NB VSS VSS sg13_lv_nmos w={w_outn} l={l_out} ng={ng_outn} m=1
XM8 W net2 VDD VDD sg13_lv_pmos w={w_outp} l={l_out} ng={ng_outp}
+ m={m_outp}
XM9 W NB VSS VSS sg13_lv_nmos w={w_outn} l={l_out} ng={ng_outn} m=1
XM10 ZP net2 VDD VDD sg13_lv_pmos w={w_outp} l={l_out} ng={ng_outp} m=1
XM11 ZN NB VSS VSS sg13_lv_nmos w={w_outn} l={l_out} ng={ng_outn} m=1
XM12 ZN ZP VSS VSS sg13_lv_nmos w={w_sw} l={l_sw} ng=1 m=1
XC1 VSS net2 VSS VSS sg13_lv_nmos w={w_cap} l={l_cap} ng={ng_cap} m=1
.ends

.subckt ofcc_bias IBM NB VDD VSS
XM20 NB NB VSS VSS sg13_lv_nmos w={w_nb} l={l_nb} ng={ng_nb} m=1
XM21 pb pb VDD VDD sg13_lv_pmos w={w_nb} l={l_nb} ng={ng_nb} m=1
XR1 pb NB VSS rppd w={w_rb} l={l_rb} m=1 b=0
XM22 IBM NB VSS VSS sg13_lv_nmos w={w_nb} l={l_nb} ng={ng_nb} m=1
.ends
"""


def trial(folder, params=PARAMS, circuit=CIRCUIT):
    """The netlist holds the .param lines first, as `make netlist` writes them."""
    (folder / "ofcc.param").write_text(params)
    (folder / "ofcc.spice").write_text("** layout test netlist\n" + params + "\n" + circuit)


def draw(folder, placement=None):
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT,
               OFCC_PARAM=str(folder / "ofcc.param"),
               OFCC_NETLIST=str(folder / "ofcc.spice"),
               OFCC_OUT=str(folder / "out"),
               OFCC_PLACEMENT=str(placement) if placement else "")
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "layout/ofcc.tcl")],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300, env=env)


def extblock(*args):
    return subprocess.run([PYTHON_EXE, str(ROOT / "layout/add_extblock.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def gds_texts(path):
    """Text labels of the top cell, as {text: (layer, datatype)}."""
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1]); top = layout.top_cell()\n"
              "for index in layout.layer_indexes():\n"
              "    info = layout.get_info(index)\n"
              "    for shape in top.shapes(index).each():\n"
              "        if shape.is_text(): print(shape.text_string, info.layer, info.datatype)\n")
    output = subprocess.run([PYTHON_EXE, "-c", script, str(path)], capture_output=True, text=True,
                            check=True).stdout
    return {words[0]: (int(words[1]), int(words[2]))
            for words in (line.split() for line in output.splitlines())}


def layer_area(path, layer, datatype):
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1])\n"
              "index = layout.layer(int(sys.argv[2]), int(sys.argv[3]))\n"
              "shapes = layout.top_cell().begin_shapes_rec(index)\n"
              "print(db.Region(shapes).merged().area() * layout.dbu * layout.dbu)\n")
    output = subprocess.run([PYTHON_EXE, "-c", script, str(path), str(layer), str(datatype)],
                            capture_output=True, text=True, check=True).stdout
    return float(output)


def nwell_gate_counts(path, side_um):
    """Gates of side_um x side_um in each NWell that holds any, fewest first."""
    script = ("import sys, klayout.db as db\n"
              "layout = db.Layout(); layout.read(sys.argv[1]); top = layout.top_cell()\n"
              "def region(layer): return db.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()\n"
              "nwell = region(31)\n"
              "side = round(float(sys.argv[2]) / layout.dbu)\n"
              "gates = [g.bbox().center() for g in (region(1) & region(5) & nwell).each()\n"
              "         if abs(g.bbox().width() - side) <= 1 and abs(g.bbox().height() - side) <= 1]\n"
              "for well in nwell.each():\n"
              "    count = sum(1 for centre in gates if well.inside(centre))\n"
              "    if count: print(count)\n")
    output = subprocess.run([PYTHON_EXE, "-c", script, str(path), str(side_um)],
                            capture_output=True, text=True, check=True).stdout
    return sorted(int(line) for line in output.split())


def design_cz():
    """Cz's size lines of design/ofcc.param."""
    lines = [line for line in (ROOT / "design/ofcc.param").read_text().splitlines()
             if line.split()[1:2] in (["w_cz"], ["l_cz"], ["m_cz"], ["ng_u"])]
    assert len(lines) == 4, lines
    return "".join(line + "\n" for line in lines)


def cz_trial(folder):
    # Cz as the cell has it: gate at the high-impedance node, the rest at X
    circuit = CIRCUIT.replace("XC1 VSS net2 VSS VSS",
                              "XCz X net2 X X sg13_lv_pmos w={w_cz} l={l_cz} ng={ng_u} m={m_cz}\n"
                              "XC1 VSS net2 VSS VSS")
    trial(folder, params=PARAMS + design_cz(), circuit=circuit)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    trial(folder)
    run = draw(folder)
    return folder, run


def test_trial_draws(drawn):
    folder, run = drawn
    assert run.returncode == 0, run.stdout + run.stderr
    assert (folder / "out/gds/ofcc.gds").stat().st_size > 0
    counts = dict(line.split() for line in (folder / "out/gds/ofcc.devices").read_text().splitlines())
    assert (counts["sg13_lv_nmos"], counts["sg13_lv_pmos"], counts["rppd"]) == ("10", "6", "1")


def test_every_port_labelled_on_metal_in_top_cell(drawn):
    folder, _ = drawn
    texts = gds_texts(folder / "out/gds/ofcc.gds")
    metal_text = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)}
    for port in PORTS:
        assert port in texts, f"no label {port}"
        assert texts[port] in metal_text, f"{port} labelled on {texts[port]}"


def test_placement_file_orders_rows(tmp_path):
    trial(tmp_path)
    placement = tmp_path / "placement.tcl"
    placement.write_text("set placement {\n"
                         "  {x1/XM5 x1/XM1 x1/XM2 x1/XM7 x1/XM9 x1/XM11 x1/XM12}\n"
                         "  {x2/XM20 x2/XM22 x2/XR1 x1/XC1}\n"
                         "  {x1/XM3 {x1/XM4 FN} x1/XM6 x1/XM8 x1/XM10 x2/XM21}\n}\n")
    run = draw(tmp_path, placement)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "default rule" not in run.stderr


def test_placement_twice_fails(tmp_path):
    trial(tmp_path)
    placement = tmp_path / "placement.tcl"
    placement.write_text("set placement {{x1/XM1 x1/XM1}}\n")
    run = draw(tmp_path, placement)
    assert run.returncode != 0
    assert "x1/XM1 placed twice" in run.stderr


def test_split_device_and_turned_rppd(tmp_path):
    trial(tmp_path)
    placement = tmp_path / "placement.tcl"
    placement.write_text("set placement {{x1/XC1:1 {x2/XR1 R90}} {x1/XC1:2}}\n"
                         "set split {x1/XC1 2}\n")
    run = draw(tmp_path, placement)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = {}
    for line in (tmp_path / "out/gds/ofcc.placement").read_text().splitlines():
        if not line.startswith("#"):
            name, cell, x, y, w, h = line.split()
            rows[name] = (float(x), float(y), float(w), float(h))
    assert "x1/XC1" not in rows
    assert rows["x1/XC1:1"][1] < rows["x1/XC1:2"][1]          # two rows
    assert rows["x1/XC1:1"][2] == pytest.approx(rows["x1/XC1:2"][2])  # 2 + 2 fingers
    assert rows["x2/XR1"][2] > rows["x2/XR1"][3]              # lying down


def test_cz_stands_in_one_well(tmp_path):
    cz_trial(tmp_path)
    run = draw(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert nwell_gate_counts(tmp_path / "out/gds/ofcc.gds", 20.0) == [20]
    placed = [line.split()[0] for line in (tmp_path / "out/gds/ofcc.placement").read_text().splitlines()
              if line.startswith("x1/XCz")]
    assert placed == ["x1/XCz"]


def test_cz_in_five_parts_counts_five_wells(tmp_path):
    cz_trial(tmp_path)
    placement = tmp_path / "placement.tcl"
    placement.write_text("set placement {{x1/XCz:1} {x1/XCz:2} {x1/XCz:3} {x1/XCz:4} {x1/XCz:5}}\n"
                         "set split {x1/XCz 5}\nset stack {}\n")
    run = draw(tmp_path, placement)
    assert run.returncode == 0, run.stdout + run.stderr
    assert nwell_gate_counts(tmp_path / "out/gds/ofcc.gds", 20.0) == [4, 4, 4, 4, 4]


@pytest.mark.parametrize("stack, message", [
    ("{x1/XCz 3}", "do not fill 3 rows"),
    ("{x1/XCz five}", "x1/XCz in five rows"),
    ("{x2/XR1 2}", "x2/XR1 in 2 rows"),
])
def test_bad_stack_stops(tmp_path, stack, message):
    cz_trial(tmp_path)
    placement = tmp_path / "placement.tcl"
    placement.write_text(f"set stack {stack}\n")
    run = draw(tmp_path, placement)
    assert run.returncode != 0
    assert message in run.stderr, run.stderr
    assert not (tmp_path / "out/gds/ofcc.gds").exists()


def test_turned_mos_fails(tmp_path):
    trial(tmp_path)
    placement = tmp_path / "placement.tcl"
    placement.write_text("set placement {{{x1/XM1 R90}}}\n")
    run = draw(tmp_path, placement)
    assert run.returncode != 0
    assert "only rppd turn" in run.stderr


@pytest.mark.parametrize("name", ["l_pair", "ng_cap", "w_rb"])
def test_missing_parameter_stops(tmp_path, name):
    params = "".join(line + "\n" for line in PARAMS.splitlines()
                     if not line.startswith(f".param {name} "))
    trial(tmp_path)
    (tmp_path / "ofcc.param").write_text(params)
    run = draw(tmp_path)
    assert run.returncode != 0
    assert f"'{name}'" in run.stderr, run.stderr
    assert not (tmp_path / "out/gds/ofcc.gds").exists()


@pytest.mark.parametrize("value", ["8uu", "x8u", "8 u", "1.2.3u", "", "{w_none*2}"])
def test_garbled_parameter_stops(tmp_path, value):
    trial(tmp_path)
    params = PARAMS.replace(".param w_pair = 8u", f".param w_pair = {value}")
    (tmp_path / "ofcc.param").write_text(params)
    run = draw(tmp_path)
    assert run.returncode != 0
    assert "w_pair" in run.stderr, run.stderr
    assert not (tmp_path / "out/gds/ofcc.gds").exists()


def test_fractional_finger_count_stops(tmp_path):
    trial(tmp_path)
    params = PARAMS.replace(".param ng_pair = 4", ".param ng_pair = 2.5")
    (tmp_path / "ofcc.param").write_text(params)
    run = draw(tmp_path)
    assert run.returncode != 0
    assert "ng = 2.5" in run.stderr, run.stderr


def test_parameter_file_sizes_win_over_netlist_lines(tmp_path):
    # the netlist's own .param lines are not read: a size taken from the
    # parameter file alone (w_pair missing there) stops the layout
    trial(tmp_path)
    params = "".join(line + "\n" for line in PARAMS.splitlines()
                     if not line.startswith(".param w_pair "))
    (tmp_path / "ofcc.param").write_text(params)
    run = draw(tmp_path)
    assert run.returncode != 0
    assert "'w_pair'" in run.stderr


def test_missing_parameter_file_stops(tmp_path):
    trial(tmp_path)
    (tmp_path / "ofcc.param").unlink()
    run = draw(tmp_path)
    assert run.returncode != 0
    assert "parameter file" in run.stderr


def test_missing_netlist_stops(tmp_path):
    trial(tmp_path)
    (tmp_path / "ofcc.spice").unlink()
    run = draw(tmp_path)
    assert run.returncode != 0
    assert "netlist" in run.stderr


def test_ideal_element_stops(tmp_path):
    trial(tmp_path, circuit=CIRCUIT.replace("XM12 ZN ZP", "R9 ZN ZP 1k\nXM12 ZN ZP"))
    run = draw(tmp_path)
    assert run.returncode != 0
    assert "R9" in run.stderr


def test_unknown_model_stops(tmp_path):
    trial(tmp_path, circuit=CIRCUIT.replace("XM12 ZN ZP VSS VSS sg13_lv_nmos",
                                            "XM12 ZN ZP VSS VSS sg13_hv_nmos"))
    run = draw(tmp_path)
    assert run.returncode != 0
    assert "sg13_hv_nmos" in run.stderr


def test_extblock_covers_rppd(drawn, tmp_path):
    folder, _ = drawn
    gds = tmp_path / "ofcc.gds"
    shutil.copy(folder / "out/gds/ofcc.gds", gds)
    assert layer_area(gds, 111, 0) == 0.0
    run = extblock(gds, "--expect", 1)
    assert run.returncode == 0, run.stderr
    # the rppd body is 1 um x 10 um; EXTBlock covers it and its SalBlock margin
    area = layer_area(gds, 111, 0)
    assert 10.0 <= area <= 20.0


def test_extblock_count_differs_fails(drawn, tmp_path):
    folder, _ = drawn
    gds = tmp_path / "ofcc.gds"
    for expect in (0, 2):
        shutil.copy(folder / "out/gds/ofcc.gds", gds)
        run = extblock(gds, "--expect", expect)
        assert run.returncode != 0
        assert "expected" in run.stderr


def test_extblock_unreadable_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout\n")
    assert extblock(bad).returncode != 0
    assert extblock(tmp_path / "missing.gds").returncode != 0
