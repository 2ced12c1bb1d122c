import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from canvey import tables
from canvey.tables import TableError

FIX = Path(__file__).parent / "fixtures" / "tables"
L1 = 1e-6


def fixture(type_="nmos"):
    return tables.load(type_, "tt", 27, FIX)


def rewrite(src, dst, **changes):
    """A copy of a table with some arrays changed (None drops one)."""
    with np.load(src, allow_pickle=False) as npz:
        arrays = {name: npz[name] for name in npz.files}
    for name, value in changes.items():
        if value is None:
            arrays.pop(name)
        else:
            arrays[name] = np.array(value)
    with open(dst, "wb") as file:
        np.savez_compressed(file, **arrays)


# the loader

def test_fixture_holds_what_the_build_wrote():
    table = fixture()
    assert table.type == "nmos" and table.corner == "tt" and table.temp == 27 and table.temp_ngspice == 27
    assert table.model == "sg13_lv_nmos" and table.command.startswith("canvey tables")
    assert table.kit.startswith("ihp-sg13g2 ")
    assert len(table.axes["vgs"]) == 54 and table.axes["vgs"][-1] == pytest.approx(1.325)
    assert set(table.data) == set(tables.FIELDS)


def test_missing_table_fails_with_its_path(tmp_path):
    with pytest.raises(TableError, match=r"no table .*nmos_tt_27\.npz"):
        tables.load("nmos", "tt", 27, tmp_path)


# the folder's name holds the test's, so each match starts at the table's name

def test_truncated_table_fails(tmp_path):
    data = (FIX / "nmos_tt_27.npz").read_bytes()
    (tmp_path / "nmos_tt_27.npz").write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match=r"nmos_tt_27\.npz is truncated: \d+ bytes, and the zip's closing"):
        tables.load("nmos", "tt", 27, tmp_path)


def test_table_that_is_not_a_table_fails(tmp_path):
    (tmp_path / "nmos_tt_27.npz").write_text("nmos tt 27\n")
    with pytest.raises(TableError, match=r"nmos_tt_27\.npz is garbled: "):
        tables.load("nmos", "tt", 27, tmp_path)


def test_table_with_damaged_bytes_fails(tmp_path):
    data = bytearray((FIX / "nmos_tt_27.npz").read_bytes())
    data[len(data) // 2:len(data) // 2 + 64] = bytes(64)
    (tmp_path / "nmos_tt_27.npz").write_bytes(bytes(data))
    with pytest.raises(TableError, match=r"nmos_tt_27\.npz is garbled: "):
        tables.load("nmos", "tt", 27, tmp_path)


def test_table_lacking_a_field_fails_with_its_name(tmp_path):
    rewrite(FIX / "nmos_tt_27.npz", tmp_path / "nmos_tt_27.npz", gm_gds=None)
    with pytest.raises(TableError, match=r"nmos_tt_27\.npz is garbled: lacks the field gm_gds"):
        tables.load("nmos", "tt", 27, tmp_path)


def test_table_with_a_field_of_the_wrong_shape_fails(tmp_path):
    rewrite(FIX / "nmos_tt_27.npz", tmp_path / "nmos_tt_27.npz", vth=np.zeros((1, 2, 3, 4), np.float32))
    with pytest.raises(TableError, match=r"nmos_tt_27\.npz is garbled: vth has shape"):
        tables.load("nmos", "tt", 27, tmp_path)


@pytest.mark.parametrize("name, asked, says", [
    ("pmos_tt_27.npz", ("pmos", "tt", 27), "holds type nmos, not pmos"),
    ("nmos_ss_27.npz", ("nmos", "ss", 27), "holds corner tt, not ss"),
    ("nmos_tt_125.npz", ("nmos", "tt", 125), "holds temperature 27 C, not 125 C"),
])
def test_table_of_another_type_corner_or_temperature_fails(tmp_path, name, asked, says):
    shutil.copy(FIX / "nmos_tt_27.npz", tmp_path / name)
    with pytest.raises(TableError, match=says):
        tables.load(*asked, tmp_path)


def test_temperature_reported_by_ngspice_within_and_just_past_the_tolerance(tmp_path):
    rewrite(FIX / "nmos_tt_27.npz", tmp_path / "nmos_tt_27.npz", temp_ngspice=27.009)
    assert tables.load("nmos", "tt", 27, tmp_path).temp_ngspice == pytest.approx(27.009)
    rewrite(FIX / "nmos_tt_27.npz", tmp_path / "nmos_tt_27.npz", temp_ngspice=27.011)
    with pytest.raises(TableError, match="ngspice reported temperature 27.011 C"):
        tables.load("nmos", "tt", 27, tmp_path)


# the check of a whole folder

NAMES = [tables.table_name(type_, corner, temp)
         for type_ in tables.TYPES for corner in tables.CORNERS for temp in tables.TEMPS]
FAST = 10.0  # s; the 18 tables of build/tables take about half a second


@pytest.fixture
def built(tmp_path):
    """A folder of links to the 18 tables of build/tables, each to be replaced by a bad copy."""
    lacking = [name for name in NAMES if not (tables.OUT / name).is_file()]
    assert not lacking, f"build/tables lacks {', '.join(lacking)}: run make tables"
    folder = tmp_path / "tables"
    folder.mkdir()
    for name in NAMES:
        (folder / name).symlink_to(tables.OUT / name)
    return folder


def replace(folder, name, data: bytes):
    (folder / name).unlink()
    (folder / name).write_bytes(data)


def damage(name: str) -> bytes:
    data = bytearray((tables.OUT / name).read_bytes())
    data[len(data) // 2:len(data) // 2 + 64] = bytes(64)
    return bytes(data)


def timed_failure(folder):
    start = time.monotonic()
    with pytest.raises(TableError) as caught:
        tables.check_tables(folder)
    seconds = time.monotonic() - start
    assert seconds < FAST, f"the check took {seconds:.1f} s"
    return str(caught.value)


def test_check_of_the_built_tables_passes_fast(built):
    start = time.monotonic()
    assert tables.check_tables(built) == 18
    assert time.monotonic() - start < FAST


@pytest.mark.parametrize("name, make, kind", [
    ("pmos_ss_125.npz", None, "missing"),
    ("nmos_ff_-40.npz", lambda name: (tables.OUT / name).read_bytes()[:1_000_000], "truncated (1000000 bytes"),
    ("nmos_tt_27.npz", damage, "garbled ("),
    ("pmos_tt_-40.npz", lambda name: b"", "truncated (the file is empty)"),
    ("nmos_ss_27.npz", lambda name: (tables.OUT / name).read_bytes()[:-1], "truncated ("),
])
def test_check_names_a_missing_truncated_or_garbled_table(built, name, make, kind):
    if make is None:
        (built / name).unlink()
    else:
        replace(built, name, make(name))
    message = timed_failure(built)
    assert message.startswith(f"1 of the 18 tables in {built} cannot be used:\n")
    assert f"\n  {name}: {kind}" in message
    assert "make tables" in message and f"canvey tables --out {built}" in message


def test_check_names_every_bad_table_at_once(built):
    (built / "pmos_ss_125.npz").unlink()
    replace(built, "nmos_ff_-40.npz", (tables.OUT / "nmos_ff_-40.npz").read_bytes()[:1000])
    replace(built, "nmos_tt_27.npz", damage("nmos_tt_27.npz"))
    message = timed_failure(built)
    assert message.startswith("3 of the 18 tables")
    lines = message.splitlines()[1:-1]
    assert [line.split(":")[0].strip() for line in lines] == ["nmos_tt_27.npz", "nmos_ff_-40.npz", "pmos_ss_125.npz"]
    assert lines[-1].endswith("missing")


def test_check_refuses_a_table_on_another_grid(built):
    # the fixture's one L and two VSB values
    (built / "nmos_tt_27.npz").unlink()
    shutil.copy(FIX / "nmos_tt_27.npz", built / "nmos_tt_27.npz")
    message = timed_failure(built)
    assert "nmos_tt_27.npz: wrong grid (L holds 1 point from 1 to 1 um, not the 7 points from 0.13 to 5 um" in message


@pytest.mark.parametrize("offset, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_grid_held_to_a_microvolt(built, tmp_path, offset, passes):
    with np.load(tables.OUT / "pmos_ss_27.npz") as npz:
        vgs = np.array(npz["vgs"])
    vgs[-1] += offset
    rewrite(tables.OUT / "pmos_ss_27.npz", tmp_path / "new.npz", vgs=vgs)
    replace(built, "pmos_ss_27.npz", (tmp_path / "new.npz").read_bytes())
    if passes:
        assert tables.check_tables(built) == 18
    else:
        assert "pmos_ss_27.npz: wrong grid (VGS is off the grid of canvey tables by up to 1.1e-06 V)" in timed_failure(built)


@pytest.mark.parametrize("change, says", [
    ({"kit": "nokit 1.0, models sha256 0000"}, "wrong kit (built for 'nokit 1.0, models sha256 0000'"),
    ({"corner": "ff"}, "wrong table (it holds corner ff, not tt)"),
    ({"temp_ngspice": np.nan}, "garbled (temp_ngspice is nan, not a finite number)"),
    ({"temp_ngspice": 27.5}, "wrong table (ngspice reported temperature 27.5 C, not 27 C)"),
    ({"format": 2}, "wrong format (format 2, not 3)"),
])
def test_check_refuses_a_table_built_for_another_kit_or_point(built, tmp_path, change, says):
    rewrite(tables.OUT / "nmos_tt_27.npz", tmp_path / "new.npz", **change)
    replace(built, "nmos_tt_27.npz", (tmp_path / "new.npz").read_bytes())
    assert f"nmos_tt_27.npz: {says}" in timed_failure(built)


def test_check_refuses_values_that_are_not_finite(built, tmp_path):
    with np.load(tables.OUT / "pmos_ff_27.npz") as npz:
        values = np.array(npz["gm_id"])
    values[3, 1, 20, 30] = np.inf
    rewrite(tables.OUT / "pmos_ff_27.npz", tmp_path / "new.npz", gm_id=values)
    replace(built, "pmos_ff_27.npz", (tmp_path / "new.npz").read_bytes())
    assert "pmos_ff_27.npz: garbled (gm_id holds values that are not finite)" in timed_failure(built)


# the build

def test_build_of_one_small_table_records_what_it_ran(tmp_path):
    said = []
    summary = tables.build(tmp_path / "t", types=("pmos",), corners=("ss",), temps=(125,), jobs=1,
                           lengths_um=(1.0,), vsb=(0.0,), command="canvey tables --test", say=said.append)
    assert said == ["tables: 1 of 1: pmos ss 125 C, " + said[0].split(", ")[-1]]
    assert summary.tables == 1 and summary.points == 54 * 54
    table = tables.load("pmos", "ss", 125, tmp_path / "t")
    assert table.temp_ngspice == 125 and table.command == "canvey tables --test" and table.model == "sg13_lv_pmos"
    assert os.listdir(tmp_path / "t") == ["pmos_ss_125.npz"]


def test_wrong_kit_name_fails_and_writes_nothing(tmp_path):
    with pytest.raises(TableError, match="no kit nokit"):
        tables.build(tmp_path / "t", types=("nmos",), corners=("tt",), temps=(27,), kit="nokit")
    assert not (tmp_path / "t").exists()


def test_unknown_corner_fails_before_any_run(tmp_path):
    with pytest.raises(TableError, match="no corner fs"):
        tables.build(tmp_path / "t", types=("nmos",), corners=("tt", "fs"), temps=(27,))
    assert not (tmp_path / "t").exists()


def test_deck_without_a_line_the_tool_sets_fails_with_it(tmp_path):
    deck = tmp_path / "sweep.sp"
    deck.write_text(re.sub(r"(?m)^\.temp.*\n", "", tables.DECK.read_text()))
    with pytest.raises(TableError, match="0 lines start with '.temp'"):
        tables.build(tmp_path / "t", types=("nmos",), corners=("tt",), temps=(27,), deck=deck)


def test_failed_ngspice_run_stops_the_build_with_its_log_and_leaves_no_table(tmp_path):
    # the NMOS run fails on a command that ngspice lacks and the PMOS run passes, and neither is kept
    deck = tmp_path / "sweep.sp"
    text = tables.DECK.read_text().replace("let il = 0\n", "if is_pmos = 0\n  nokit_command\nend\nlet il = 0\n", 1)
    assert "nokit_command" in text
    deck.write_text(text)
    out = tmp_path / "t"
    out.mkdir()
    with pytest.raises(TableError, match=r"(?s)ngspice failed on nmos tt 27 C.*last lines"):
        tables.build(out, types=("pmos", "nmos"), corners=("tt",), temps=(27,), jobs=2,
                     lengths_um=(1.0,), vsb=(0.0,), deck=deck, say=lambda line: None)
    assert os.listdir(out) == []
    assert not (tmp_path / ".t.staging").exists()


# lookups

def test_lookup_at_the_grid_edge_and_just_past_it():
    table = fixture()
    assert table.at("id_w", L1, 1.325, 0.6) > 0
    with pytest.raises(TableError, match=r"outside the grid: vgs = 1.326 V"):
        table.at("id_w", L1, 1.326, 0.6)
    with pytest.raises(TableError, match=r"outside the grid: vds = -0.001 V"):
        table.at("id_w", L1, 0.6, -0.001)
    with pytest.raises(TableError, match=r"outside the grid: vsb = 0.21 V"):
        table.at("id_w", L1, 0.6, 0.6, 0.21)
    with pytest.raises(TableError, match=r"outside the grid: l_m = 2e-06 m"):
        table.at("id_w", 2e-6, 0.6, 0.6)
    with pytest.raises(TableError, match="no quantity gm_over_id"):
        table.at("gm_over_id", L1, 0.6, 0.6)


# two points off the grid for each type at tt, 27 C, L = 1 um, VSB = 0.1 V (between
# the fixture's 0 and 0.2 V): weak inversion (VGS 0.213 V) and strong (0.787 V).
# the device in ngspice is 2 um wide with m = 2: 4 um in all, twice the swept width.
POINTS = [(0.213, 0.412), (0.787, 0.613)]


def ngspice_op(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    lines = ["* op of one nmos and one pmos at two points", ".lib cornerMOSlv.lib mos_tt", ".temp 27",
             "Vbn bn 0 -0.1", "Vbp bp 0 0.1"]
    probes = []
    for k, (vgs, vds) in enumerate(POINTS):
        for type_, sign, bulk in (("nmos", 1, "bn"), ("pmos", -1, "bp")):
            name = f"{type_}{k}"
            lines += [f"Vg{name} g{name} 0 {sign * vgs}", f"Vd{name} d{name} 0 {sign * vds}",
                      f"X{name} d{name} g{name} 0 {bulk} sg13_lv_{type_} w=2u l=1u ng=1 m=2"]
            probes += [f"@n.x{name}.nsg13_lv_{type_}[ids]", f"@n.x{name}.nsg13_lv_{type_}[gm]"]
    lines += [".control", "op"] + [f"print {p}" for p in probes] + [".endc", ".end"]
    (tmp_path / "op.sp").write_text("\n".join(lines) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = {}
    for probe in probes:
        found = re.search(rf"^{re.escape(probe)} = (\S+)", done.stdout, re.M)
        assert found, f"ngspice printed no {probe}"
        values[probe] = abs(float(found[1]))
    return values


def test_lookup_agrees_with_an_ngspice_operating_point_within_3_percent(tmp_path):
    op = ngspice_op(tmp_path)
    width = 4e-6
    for type_ in ("nmos", "pmos"):
        table = fixture(type_)
        for k, (vgs, vds) in enumerate(POINTS):
            name = f"@n.x{type_}{k}.nsg13_lv_{type_}"
            ids = table.at("id_w", L1, vgs, vds, 0.1) * width
            gm = table.at("gm_w", L1, vgs, vds, 0.1) * width
            assert ids == pytest.approx(op[f"{name}[ids]"], rel=0.03), (type_, vgs, vds)
            assert gm == pytest.approx(op[f"{name}[gm]"], rel=0.03), (type_, vgs, vds)
            # the other type's table misses by far more than 3 %, so a swapped map cannot pass
            other = fixture("pmos" if type_ == "nmos" else "nmos")
            assert abs(other.at("id_w", L1, vgs, vds, 0.1) * width / op[f"{name}[ids]"] - 1) > 0.5


def test_gm_id_lookups_with_two_targets_in_both_orders():
    table = fixture()
    first = [table.at_gm_id("id_w", g, L1, 0.3) for g in (10.0, 20.0)]
    second = [table.at_gm_id("id_w", g, L1, 0.3) for g in (20.0, 10.0)]
    assert first == second[::-1]
    assert first[0] > 3 * first[1]  # more current density at the lower gm/ID
    for g in (20.0, 10.0):
        vgs = table.vgs_at_gm_id(g, L1, 0.3)
        assert table.at("gm_id", L1, vgs, 0.3) == pytest.approx(g, rel=1e-4)
    assert table.vgs_at_gm_id(10.0, L1, 0.3) > table.vgs_at_gm_id(20.0, L1, 0.3)


def test_gm_id_above_the_largest_or_below_the_smallest_fails():
    table = fixture()
    with pytest.raises(TableError, match="gm/ID = 60 1/V is above the largest"):
        table.at_gm_id("id_w", 60.0, L1, 0.3)
    with pytest.raises(TableError, match="gm/ID = 0.5 1/V is below the smallest"):
        table.at_gm_id("id_w", 0.5, L1, 0.3)
    with pytest.raises(TableError, match="a positive number"):
        table.at_gm_id("id_w", -5.0, L1, 0.3)


def synthetic_table(tmp_path):
    """A table of known functions: ID/W exponential in VGS and 1/L; gm/ID linear."""
    axes = {"l_m": np.array([0.5e-6, 1e-6, 2e-6]), "vsb": np.array([0.0, 0.2]),
            "vds": np.array([0.0, 0.5, 1.0]), "vgs": np.array([0.0, 0.1, 0.2, 0.3])}
    l, vsb, vds, vgs = np.meshgrid(*axes.values(), indexing="ij")
    arrays = {name: np.ones(l.shape, np.float32) for name in tables.FIELDS}
    arrays["id_w"] = (1e-3 * np.exp(vgs / 0.04) * (1e-6 / l)).astype(np.float32)
    arrays["gm_id"] = (10 + 5 * vgs + vds).astype(np.float32)
    meta = {"format": tables.FORMAT, "kit": "synthetic", "type": "nmos", "model": "sg13_lv_nmos", "corner": "tt",
            "temp_asked": 27.0, "temp_ngspice": 27.0, "command": "test", "w_m": 2e-6, "noise_at_hz": 1.0}
    with open(tmp_path / "nmos_tt_27.npz", "wb") as file:
        np.savez(file, **arrays, **axes, **{k: np.array(v) for k, v in meta.items()})
    return tables.load("nmos", "tt", 27, tmp_path)


def test_interpolation_holds_for_an_exponential_and_a_power_of_l(tmp_path):
    table = synthetic_table(tmp_path)
    # half-way between grid points in VGS and in log L, exact for exp(VGS) and 1/L
    l = np.sqrt(0.5e-6 * 1e-6)
    assert table.at("id_w", l, 0.15, 0.25, 0.1) == pytest.approx(1e-3 * np.exp(0.15 / 0.04) * 1e-6 / l, rel=1e-5)
    assert table.at("gm_id", 1e-6, 0.15, 0.25, 0.1) == pytest.approx(10 + 0.75 + 0.25, rel=1e-6)
    values = table.at("id_w", 1e-6, np.array([0.3, 0.1]), np.array([0.5, 0.5]))
    assert values[0] > values[1]
