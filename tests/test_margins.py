import subprocess
import sys
from pathlib import Path

import pytest

from canvey import margins

ROOT = Path(__file__).resolve().parent.parent
HEAD = "row,where,value,unit,netlist\n"
LIMITS = """
[[corner]]
name = "a"

[[corner]]
name = "b"

[[spec]]
name = "gain"
figure = "app.gain"
min = 0.97
max = 1.03

[[spec]]
name = "idd"
figure = "app.idd_ua"
max = 150
unit = "uA"

[[spec]]
name = "zt0"
figure = "zt.zt0_kohm"
min = 200

[[spec]]
name = "bw"
figure = "app.bw_mhz"
min = 100
stretch = true
"""


def files(tmp_path, values, limits=LIMITS):
    (tmp_path / "values.csv").write_text(HEAD + values)
    (tmp_path / "limits.toml").write_text(limits)
    return tmp_path / "values.csv", (tmp_path / "limits.toml",)


def result(tmp_path, values, limits=LIMITS):
    value_path, limit_paths = files(tmp_path, values, limits)
    return {row["name"]: row for row in margins.worst(margins.read_limits(limit_paths), margins.read_values(value_path))}


ALL_MET = ("gain,a,1.0,,layout\ngain,b,1.029,,layout\nidd,a,149.9,uA,layout\nidd,b,120,uA,layout\n"
           "zt0,a,200.5,kOhm,layout\nzt0,b,300,kOhm,layout\nbw,a,1,MHz,layout\n")


def test_rows_just_inside_are_met_and_stretch_rows_left_out(tmp_path):
    rows = result(tmp_path, ALL_MET)
    assert set(rows) == {"gain", "idd", "zt0"}
    assert all(row["status"] == "met" for row in rows.values())
    assert rows["gain"]["where"] == "b" and rows["gain"]["share"] == pytest.approx(0.001 / 0.06)
    assert rows["idd"]["share"] == pytest.approx(0.1 / 150)
    assert rows["zt0"]["share"] == pytest.approx(0.5 / 200)


@pytest.mark.parametrize("old, new, name", [("gain,b,1.029", "gain,b,1.0301", "gain"),
                                             ("gain,b,1.029", "gain,b,0.9699", "gain"),
                                             ("idd,b,120", "idd,b,150.01", "idd"),
                                             ("zt0,b,300", "zt0,b,199.9", "zt0")])
def test_a_point_just_past_a_limit_misses(tmp_path, old, new, name):
    values = ALL_MET.replace(old, new)
    rows = result(tmp_path, values)
    assert rows[name]["status"] == "missed" and rows[name]["where"] == "b" and rows[name]["margin"] < 0
    value_path, limit_paths = files(tmp_path, values)
    assert margins.report(value_path, limit_paths, say=lambda text: None) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_least_margin_in_either_order(tmp_path, order):
    # 1.02 is nearer the top than 0.985 is to the bottom
    lines = ["gain,a,1.02,,layout\n", "gain,b,0.985,,layout\n"]
    if order:
        lines.reverse()
    others = ["idd,a,10,uA,layout\n", "idd,b,20,uA,layout\n", "zt0,a,900,,layout\n", "zt0,b,300,,layout\n"]
    rows = result(tmp_path, "".join(lines + (others[::-1] if order else others)))
    assert rows["gain"]["where"] == "a" and rows["gain"]["value"] == 1.02
    assert rows["idd"]["where"] == "b" and rows["zt0"]["where"] == "b"


def test_a_point_without_a_value_is_not_measured(tmp_path):
    values = ALL_MET.replace("idd,b,120,", "idd,b,,")
    rows = result(tmp_path, values)
    assert rows["idd"]["status"] == "not measured" and rows["idd"]["missing"] == ["b"]
    value_path, limit_paths = files(tmp_path, values)
    assert margins.report(value_path, limit_paths, say=lambda text: None) == 1


def test_a_row_without_values_is_not_measured(tmp_path):
    rows = result(tmp_path, "gain,a,1.0,,layout\nidd,a,1,uA,layout\n")
    assert rows["zt0"]["status"] == "not measured"


def test_a_point_absent_from_the_values_is_not_measured(tmp_path):
    rows = result(tmp_path, ALL_MET.replace("zt0,b,300,kOhm,layout\n", ""))
    assert rows["zt0"]["status"] == "not measured" and rows["zt0"]["missing"] == ["b"]
    assert rows["zt0"]["points"] == 1 and rows["zt0"]["expected"] == 2
    assert "not measured (1 of 2 points; b)" in margins.table(list(rows.values()))


GRID = """
[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[spec]]
name = "beta"
figure = "app.beta"
min = 0.97
at = {vdd = [1.08, 1.2], temp = [-40, 27]}

[[spec]]
name = "cmrr"
figure = "ia.cmrr_db"
min = 60
samples = 3
corners = ["tt"]
at = {vdd = 1.08}

[[spec]]
name = "area"
figure = "ofcc.area_um2"
max = 20000
"""


def grid_values():
    lines = [f"beta,{corner} temp={temp} vdd={vdd},1.0,,layout\n"
             for corner in ("tt", "ss") for temp in (-40, 27) for vdd in (1.08, 1.2)]
    lines += [f"cmrr,tt vdd=1.08 sample {sample},70,dB,layout\n" for sample in (1, 2, 3)]
    return lines + ["area,the bounding box of ofcc,19000,um2,layout\n"]


def test_grid_is_corners_times_supplies_and_temperatures_and_samples(tmp_path):
    rows = result(tmp_path, "".join(grid_values()), GRID)
    assert [rows[name]["expected"] for name in ("beta", "cmrr", "area")] == [8, 3, 1]
    assert all(row["status"] == "met" for row in rows.values())


@pytest.mark.parametrize("dropped, name, absent", [
    ("beta,ss temp=-40 vdd=1.08", "beta", "ss temp=-40 vdd=1.08"),
    ("cmrr,tt vdd=1.08 sample 2", "cmrr", "tt vdd=1.08 sample 2"),
    ("area,", "area", "the one point"),
])
def test_each_dropped_line_leaves_its_row_not_measured(tmp_path, dropped, name, absent):
    lines = [line for line in grid_values() if not line.startswith(dropped)]
    rows = result(tmp_path, "".join(lines), GRID)
    assert rows[name]["status"] == "not measured" and rows[name]["missing"] == [absent]
    assert [row for row in rows if rows[row]["status"] != "met"] == [name]


@pytest.mark.parametrize("old, new, said", [
    ("beta,tt temp=27 vdd=1.2", "beta,tt temp=27 vdd=1.32", "not a point of the specification's grid"),
    ("beta,tt temp=27 vdd=1.2", "beta,ff temp=27 vdd=1.2", "not a point of the specification's grid"),
    ("beta,tt temp=27 vdd=1.2", "beta,tt temp=27 vdd=1.08", "given 2 times"),
    ("beta,tt temp=27 vdd=1.2", "beta,tt temp=hot vdd=1.2", "is not KEY=NUMBER"),
    ("cmrr,tt vdd=1.08 sample 3", "cmrr,tt vdd=1.08 sample 4", "not a point of the specification's grid"),
    ("cmrr,tt vdd=1.08 sample 3", "cmrr,tt vdd=1.08 sample x", "is not a number"),
])
def test_a_point_off_the_grid_fails(tmp_path, old, new, said):
    values = "".join(grid_values()).replace(old, new)
    with pytest.raises(margins.MarginsError, match=said):
        result(tmp_path, values, GRID)


def test_committed_run_without_the_overshoot_binding_point_is_not_measured(tmp_path):
    lines = (ROOT / "spec" / "values.csv").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("overshoot,ss_rhi temp=-40 vdd=1.08,")]
    assert len(kept) == len(lines) - 1
    (tmp_path / "values.csv").write_text("".join(kept))
    rows = {row["name"]: row for row in margins.worst(margins.read_limits(), margins.read_values(tmp_path / "values.csv"))}
    assert rows["overshoot"]["status"] == "not measured"
    assert rows["overshoot"]["points"] == 44 and rows["overshoot"]["expected"] == 45
    assert rows["overshoot"]["missing"] == ["ss_rhi temp=-40 vdd=1.08"]
    assert margins.report(tmp_path / "values.csv", say=lambda text: None) == 1


@pytest.mark.parametrize("values, said", [
    ("gain,a,one,,layout\n", "is not a number"),
    ("gain,a,nan,,layout\n", "nan"),
    ("gain,a,1.0,,layout,extra\n", "6 fields"),
])
def test_garbled_values_fail(tmp_path, values, said):
    value_path, limit_paths = files(tmp_path, values)
    with pytest.raises(margins.MarginsError, match=said):
        margins.read_values(value_path)


def test_wrong_header_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,value\ngain,1\n")
    with pytest.raises(margins.MarginsError, match="first line"):
        margins.read_values(tmp_path / "values.csv")


def test_missing_files_fail(tmp_path):
    with pytest.raises(margins.MarginsError, match="cannot be read"):
        margins.read_values(tmp_path / "none.csv")
    with pytest.raises(margins.MarginsError, match="cannot be read"):
        margins.read_limits((tmp_path / "none.toml",))


@pytest.mark.parametrize("limits, said", [('[[corner]]\nname = "tt"\n[[spec]]\nname = "x"\nmin = "low"\n', "not a number"),
                                          ('[[spec]]\nname = "x"\nmin = 1\n', "no \\[\\[corner\\]\\]"),
                                          ('[[corner]]\nname = "tt"\n[[spec]]\nname = "x"\nmin = 1\n'
                                           'corners = ["fs_rlo"]\n', "not among"),
                                          ('[[corner]]\nname = "tt"\n[[spec]]\nname = "x"\nmin = 1\n'
                                           'samples = 0\n', "not a count"),
                                          ('[[spec]]\nname = "x"\n', "neither min nor max"),
                                          ('[[spec]\nname = "x"\n', "cannot be read"),
                                          ('[[spec]]\nname = "x"\nstretch = true\nmin = 1\n', "no binding")])
def test_garbled_limits_fail(tmp_path, limits, said):
    (tmp_path / "limits.toml").write_text(limits)
    with pytest.raises(margins.MarginsError, match=said):
        margins.read_limits((tmp_path / "limits.toml",))


def test_command_names_a_bad_file_and_exits_1(tmp_path):
    (tmp_path / "values.csv").write_text("garbage\n")
    run = subprocess.run([sys.executable, "-m", "canvey", "margins", "--values", str(tmp_path / "values.csv")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and "canvey margins:" in run.stderr


def test_committed_values_read_by_hand(tmp_path):
    # the committed run's gamma row, its least margin recomputed line by line
    rows = margins.worst(margins.read_limits(), margins.read_values())
    by_name = {row["name"]: row for row in rows}
    values = [line.split(",") for line in (ROOT / "spec" / "values.csv").read_text().splitlines()[1:]]
    gamma = [(where, float(value)) for row, where, value, *_ in values if row == "gamma"]
    least = min(min(value - 0.97, 1.03 - value) for where, value in gamma)
    assert by_name["gamma"]["margin"] == pytest.approx(least)
    assert by_name["gamma"]["share"] == pytest.approx(least / 0.06)
