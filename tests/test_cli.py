import argparse
import time

import pytest

from canvey import cli, tables

NAMES = [tables.table_name(type_, corner, temp)
         for type_ in tables.TYPES for corner in tables.CORNERS for temp in tables.TEMPS]
FAST = 10.0  # s, for a refusal that comes before any long work
PREDICT_FORMS = [[], ["--all"], ["--ia"], ["--ia", "--all"]]


def run(capsys, *argv):
    start = time.monotonic()
    code = cli.main(list(argv))
    seconds = time.monotonic() - start
    out, err = capsys.readouterr()
    return code, out, err, seconds


@pytest.fixture
def one_truncated(tmp_path):
    """Links to the 18 tables of build/tables, one of them replaced by its first megabyte."""
    lacking = [name for name in NAMES if not (tables.OUT / name).is_file()]
    assert not lacking, f"build/tables lacks {', '.join(lacking)}: run make tables"
    folder = tmp_path / "tables"
    folder.mkdir()
    for name in NAMES:
        if name == "pmos_ss_-40.npz":
            (folder / name).write_bytes((tables.OUT / name).read_bytes()[:1_000_000])
        else:
            (folder / name).symlink_to(tables.OUT / name)
    return folder


# the tables checked first

def test_size_with_a_truncated_table_stops_fast_and_writes_nothing(capsys, tmp_path, one_truncated):
    out = tmp_path / "ofcc.param"
    code, _, err, seconds = run(capsys, "size", "--tables", str(one_truncated), "--out", str(out))
    assert code == 1 and seconds < FAST
    assert err.startswith(f"canvey size: 1 of the 18 tables in {one_truncated} cannot be used:\n")
    assert "  pmos_ss_-40.npz: truncated (1000000 bytes" in err and "make tables" in err
    assert not out.exists()


@pytest.mark.parametrize("form", PREDICT_FORMS)
def test_predict_with_a_truncated_table_stops_fast(capsys, one_truncated, form):
    code, _, err, seconds = run(capsys, "predict", *form, "--tables", str(one_truncated))
    assert code == 1 and seconds < FAST
    assert err.startswith("canvey predict: 1 of the 18 tables") and "pmos_ss_-40.npz: truncated" in err


def test_predict_check_with_a_truncated_table_stops_before_ngspice(capsys, tmp_path, one_truncated, monkeypatch):
    monkeypatch.setattr(tables, "OUT", one_truncated)
    code, out, err, seconds = run(capsys, "predict-check", "--corners", "tt", "--out", str(tmp_path / "runs"))
    assert code == 1 and seconds < FAST
    assert err.startswith("canvey predict-check: 1 of the 18 tables") and "pmos_ss_-40.npz: truncated" in err
    assert not (tmp_path / "runs").exists() and "ngspice runs" not in out


# the specification's corners, supplies and temperatures

def test_specification_points_come_from_the_limits_file():
    spec = cli.specification()
    assert spec == {"corners": ("tt", "ff_rlo", "ff_rhi", "ss_rlo", "ss_rhi"), "vdd": (1.08, 1.2, 1.32),
                    "temp": (-40.0, 27.0, 125.0)}


@pytest.mark.parametrize("listed", ["[1.32, 1.08, 1.2]", "[1.08, 1.2, 1.32]"])
def test_supply_range_is_the_least_to_the_greatest_in_either_order(tmp_path, listed):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n\n'
                    f'[[spec]]\nname = "beta"\nat = {{vdd = {listed}, temp = [125, -40]}}\n')
    spec = cli.specification(path)
    assert spec["vdd"][0] == 1.08 and spec["vdd"][-1] == 1.32 and spec["temp"] == (-40.0, 27.0, 125.0)
    assert cli.refusals("tt", 27.0, 1.3201, spec) and not cli.refusals("tt", 27.0, 1.32, spec)


@pytest.mark.parametrize("text, says", [
    (None, "cannot be read"),
    ('[[corner]\nname = "tt"\n', "cannot be read"),
    ('[[corner]]\nname = "tt"\nvdd = "1.2 V"\ntemp = 27\n', "corner tt vdd = '1.2 V' is not a number"),
    ('[[spec]]\nname = "beta"\nat = {vdd = [1.08], temp = [27]}\n', "names no corner"),
    ('[[corner]]\nname = "tt"\ntemp = 27\n', "names no supply"),
])
def test_missing_or_garbled_specification_fails(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(cli.SpecificationError, match=says):
        cli.specification(path)


@pytest.mark.parametrize("option, value, says", [
    ("--vdd", "1.0799", "--vdd 1.0799 V is outside the specification's supplies, 1.08 to 1.32 V "
                        "(its points 1.08, 1.2, 1.32 V, signoff/ofcc.limits.toml)"),
    ("--vdd", "1.3201", "--vdd 1.3201 V is outside the specification's supplies, 1.08 to 1.32 V"),
    ("--vdd", "1.07", "--vdd 1.07 V is outside"),
    ("--vdd", "5", "--vdd 5 V is outside"),
    ("--vdd", "nan", "--vdd nan V is outside"),
    ("--temp", "-40.01", "--temp -40.01 C is outside the specification's temperatures, -40 to 125 C"),
    ("--temp", "125.01", "--temp 125.01 C is outside the specification's temperatures, -40 to 125 C"),
    ("--temp", "126", "--temp 126 C is outside"),
    ("--temp", "100", "--temp 100 C has no table: the tables hold -40, 27, 125 C"),
    ("--corner", "sf", "--corner sf is not a corner of the specification; its corners are tt, ff_rlo, ff_rhi, "
                       "ss_rlo, ss_rhi"),
    ("--corner", "nokit", "--corner nokit is not a corner of the specification"),
    ("--corner", "ff", "--corner ff is not a corner of the specification"),
])
@pytest.mark.parametrize("form", PREDICT_FORMS)
def test_predict_outside_the_specification_is_refused_before_the_tables(capsys, tmp_path, form, option, value,
                                                                        says):
    code, out, err, seconds = run(capsys, "predict", *form, option, value, "--tables", str(tmp_path / "none"))
    assert code == 1 and seconds < FAST and out == ""
    assert err.startswith(f"canvey predict: {says}")
    assert len(err.splitlines()) == 1 and "cannot be used" not in err


@pytest.mark.parametrize("option, value", [("--vdd", "1.08"), ("--vdd", "1.32"), ("--vdd", "1.1"),
                                           ("--temp", "-40"), ("--temp", "125"), ("--corner", "ss_rhi")])
def test_predict_at_an_end_of_the_specification_goes_on_to_the_tables(capsys, tmp_path, option, value):
    code, _, err, _ = run(capsys, "predict", option, value, "--tables", str(tmp_path / "none"))
    assert code == 1 and err.startswith(f"canvey predict: 18 of the 18 tables in {tmp_path / 'none'} cannot be used")


def test_predict_at_both_ends_at_once_runs(capsys):
    code, out, err, _ = run(capsys, "predict", "--corner", "ss_rhi", "--temp", "125", "--vdd", "1.32")
    assert code == 0, err
    assert out.startswith("tables: 18 tables in ") and "predict: ss_rhi (ss, res wcs), 125 C, 1.32 V" in out
    code, out, err, _ = run(capsys, "predict", "--corner", "ff_rlo", "--temp", "-40", "--vdd", "1.08")
    assert code == 0, err
    assert "predict: ff_rlo (ff, res bcs), -40 C, 1.08 V" in out


def test_several_bad_options_are_each_named(capsys, tmp_path):
    code, _, err, _ = run(capsys, "predict", "--corner", "sf", "--temp", "126", "--vdd", "5",
                          "--tables", str(tmp_path / "none"))
    assert code == 1
    assert [line.split()[2] for line in err.splitlines()] == ["--corner", "--temp", "--vdd"]


# help

def subcommands():
    parser = cli.build_parser()
    action = next(a for a in parser._actions if isinstance(a, argparse._SubParsersAction))
    return parser, action.choices


def test_help_of_every_subcommand_exits_0_and_lists_its_options(capsys):
    parser, choices = subcommands()
    assert set(choices) == {"tables", "size", "predict", "predict-check", "ia-runs", "margins", "nodeset"}
    with pytest.raises(SystemExit) as done:
        cli.main(["--help"])
    assert done.value.code == 0
    top = capsys.readouterr().out
    assert all(name in top for name in choices)
    for name, sub in choices.items():
        with pytest.raises(SystemExit) as done:
            cli.main([name, "--help"])
        assert done.value.code == 0, name
        text = capsys.readouterr().out
        assert text.startswith(f"usage: canvey {name}")
        for action in sub._actions:
            if action.option_strings and action.dest != "help":
                assert action.help and action.help != argparse.SUPPRESS, (name, action.dest)
                assert action.option_strings[-1] in text, (name, action.option_strings)
        assert "architecture" not in text.lower()
    assert "architecture" not in top.lower()
