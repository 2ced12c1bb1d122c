import subprocess
import sys
from pathlib import Path

import pytest

from canvey import margins

ROOT = Path(__file__).resolve().parent.parent
HEAD = "row,where,value,unit,netlist\n"
LIMITS = """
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


ALL_MET = ("gain,a,1.0,,layout\ngain,b,1.029,,layout\nidd,a,149.9,uA,layout\nzt0,a,200.5,kOhm,layout\n"
           "bw,a,1,MHz,layout\n")


def test_rows_just_inside_are_met_and_stretch_rows_left_out(tmp_path):
    rows = result(tmp_path, ALL_MET)
    assert set(rows) == {"gain", "idd", "zt0"}
    assert all(row["status"] == "met" for row in rows.values())
    assert rows["gain"]["where"] == "b" and rows["gain"]["share"] == pytest.approx(0.001 / 0.06)
    assert rows["idd"]["share"] == pytest.approx(0.1 / 150)
    assert rows["zt0"]["share"] == pytest.approx(0.5 / 200)


@pytest.mark.parametrize("line, name", [("gain,c,1.0301,,layout\n", "gain"), ("gain,c,0.9699,,layout\n", "gain"),
                                        ("idd,c,150.01,uA,layout\n", "idd"), ("zt0,c,199.9,kOhm,layout\n", "zt0")])
def test_a_point_just_past_a_limit_misses(tmp_path, line, name):
    rows = result(tmp_path, ALL_MET + line)
    assert rows[name]["status"] == "missed" and rows[name]["where"] == "c" and rows[name]["margin"] < 0
    value_path, limit_paths = files(tmp_path, ALL_MET + line)
    assert margins.report(value_path, limit_paths, say=lambda text: None) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_least_margin_in_either_order(tmp_path, order):
    # 1.02 is nearer the top than 0.985 is to the bottom
    lines = ["gain,high,1.02,,layout\n", "gain,low,0.985,,layout\n"]
    if order:
        lines.reverse()
    rows = result(tmp_path, "".join(lines) + "idd,a,10,uA,layout\nidd,b,20,uA,layout\nzt0,a,900,,layout\n"
                                             "zt0,b,300,,layout\n")
    assert rows["gain"]["where"] == "high" and rows["gain"]["value"] == 1.02
    assert rows["idd"]["where"] == "b" and rows["zt0"]["where"] == "b"


def test_a_point_without_a_value_is_not_measured(tmp_path):
    rows = result(tmp_path, ALL_MET + "idd,b,,uA,layout\n")
    assert rows["idd"]["status"] == "not measured" and rows["idd"]["missing"] == ["b"]
    value_path, limit_paths = files(tmp_path, ALL_MET + "idd,b,,uA,layout\n")
    assert margins.report(value_path, limit_paths, say=lambda text: None) == 1


def test_a_row_without_values_is_not_measured(tmp_path):
    rows = result(tmp_path, "gain,a,1.0,,layout\nidd,a,1,uA,layout\n")
    assert rows["zt0"]["status"] == "not measured"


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


@pytest.mark.parametrize("limits, said", [('[[spec]]\nname = "x"\nmin = "low"\n', "not a number"),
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
