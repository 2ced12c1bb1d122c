# the benches' own .control blocks, from xschem's netlists, on fixtures that draw a known
# current from IBM; without xschem and ngspice on the PATH these tests fail

from pathlib import Path

import pytest

import bench_netlist
from bench_netlist import control_block

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"


@pytest.fixture(scope="module")
def bias_control(tmp_path_factory):
    return control_block(tmp_path_factory.mktemp("bias_netlist"), "bias")


@pytest.fixture(scope="module")
def startup_control(tmp_path_factory):
    return control_block(tmp_path_factory.mktemp("startup_netlist"), "startup")


def run_fixture(folder, fixture, control, params=None, edit=None):
    """The bench's code on a fixture: (exit code, {figure: number}, whole output)."""
    code, figures, out = bench_netlist.run_fixture(folder, FIXTURES / fixture, control, params, edit)
    return code, {k: float(v) for k, v in figures.items()}, out


# bias: ibias_dev_pct is the largest deviation from the current at 1.2 V

@pytest.mark.parametrize("d_lo, d_hi, worst", [
    (0.03, 0.01, 3.0), (0.01, 0.03, 3.0),      # the larger end, in both orders
    (-0.04, 0.01, 4.0), (0.01, -0.04, 4.0),    # a fall counts as much as a rise
])
def test_bias_pick_takes_the_larger_end(tmp_path, bias_control, d_lo, d_hi, worst):
    code, f, out = run_fixture(tmp_path, "bias_fixture.spice", bias_control, {"d_lo": d_lo, "d_hi": d_hi})
    assert code == 0, out
    assert f["ibias_ua"] == pytest.approx(1.0, rel=1e-6), out
    assert f["ibias_dev_pct"] == pytest.approx(worst, rel=1e-3), out


def test_bias_current_in_ua_against_the_source(tmp_path, bias_control):
    # 2.5 uA into IBM reads 2.5: a factor of 1e6 or a sign is far off
    code, f, out = run_fixture(tmp_path, "bias_fixture.spice", bias_control, {"i0": "2.5u"})
    assert code == 0, out
    assert f["ibias_ua"] == pytest.approx(2.5, rel=1e-6), out


@pytest.mark.parametrize("i0", ["0", "-1u"])
def test_bias_without_current_at_1v2_fails(tmp_path, bias_control, i0):
    # no current (or a current out of IBM) at 1.2 V: no figure, exit code 1
    code, f, out = run_fixture(tmp_path, "bias_fixture.spice", bias_control, {"i0": i0})
    assert code != 0 and not f, out


@pytest.mark.parametrize("i0, measured", [("1.01n", True), ("0.99n", False)])
def test_bias_floor_of_one_na(tmp_path, bias_control, i0, measured):
    # just inside and just past the bench's 1 nA at 1.2 V
    code, f, out = run_fixture(tmp_path, "bias_fixture.spice", bias_control, {"i0": i0})
    if measured:
        assert code == 0, out
        assert f["ibias_ua"] == pytest.approx(1.01e-3, rel=1e-3), out
    else:
        assert code == 1, out
        assert "ibias_ua" not in f and "ibias_dev_pct" not in f, out


SWEEP = "dc Vdd 1.08 1.32 0.01\n"


@pytest.mark.parametrize("sweep, points, worst", [
    ("dc Vdd 1.08 1.32 0.01", 25, 2.0),
    ("dc Vdd 1.08 1.31 0.01", 24, None), ("dc Vdd 1.09 1.32 0.01", 24, None),
    ("dc Vdd 1.08 1.33 0.01", 26, None), ("dc Vdd 1.07 1.32 0.01", 26, None),
    # 25 points with 1.2 V among them, shifted by a step past either end
    ("dc Vdd 1.09 1.33 0.01", 25, None), ("dc Vdd 1.07 1.31 0.01", 25, None),
])
def test_bias_sweep_from_1v08_to_1v32(tmp_path, bias_control, sweep, points, worst):
    # 1.2 V is among the points of every sweep here, so the count and the ends decide
    assert bias_control.count(SWEEP) == 1, bias_control
    control = bias_control.replace(SWEEP, sweep + "\n")
    code, f, out = run_fixture(tmp_path, "bias_fixture.spice", control)
    assert "\n" + sweep + "\n" in (tmp_path / "deck.spice").read_text()
    assert f"No. of Data Rows : {points}\n" in out, out
    if worst:
        assert code == 0, out
        assert f["ibias_ua"] == pytest.approx(1.0, rel=1e-6), out
        assert f["ibias_dev_pct"] == pytest.approx(worst, rel=1e-3), out
    else:
        assert code == 1, out
        assert "ibias_ua" not in f and "ibias_dev_pct" not in f, out


# startup: ibias_ratio is the ratio further from 1

@pytest.mark.parametrize("i_1us, i_1ms, ratio", [
    ("0.97u", "1.01u", 0.97), ("1.01u", "0.97u", 0.97),   # the one further from 1, both orders
    ("1.04u", "0.99u", 1.04), ("0.99u", "1.04u", 1.04),   # above 1 as well as below
    ("1u", "1e-12", 1e-6),                                 # a ramp that does not start
])
def test_startup_pick_takes_the_ratio_further_from_one(tmp_path, startup_control, i_1us, i_1ms, ratio):
    code, f, out = run_fixture(tmp_path, "startup_fixture.spice", startup_control,
                               {"i_1us": i_1us, "i_1ms": i_1ms})
    assert code == 0, out
    assert f["iref_ua"] == pytest.approx(1.0, rel=1e-6), out
    assert f["ibias_ratio"] == pytest.approx(ratio, rel=1e-4), out


def test_startup_currents_in_ua(tmp_path, startup_control):
    code, f, out = run_fixture(tmp_path, "startup_fixture.spice", startup_control,
                               {"i_ref": "2u", "i_1us": "1.9u", "i_1ms": "2.1u"})
    assert code == 0, out
    assert (f["iref_ua"], f["i_1us_ua"], f["i_1ms_ua"]) == pytest.approx((2.0, 1.9, 2.1), rel=1e-6), out
    assert f["ibias_ratio"] == pytest.approx(0.95, rel=1e-4), out


@pytest.mark.parametrize("i_ref, void", [("0.339u", True), ("0.341u", False)])
def test_startup_void_under_its_reference_floor(tmp_path, startup_control, i_ref, void):
    # the run is void where the reference is under 0.34 uA (D1): just past the floor
    code, f, out = run_fixture(tmp_path, "startup_fixture.spice", startup_control,
                               {"i_ref": i_ref, "i_1us": i_ref, "i_1ms": i_ref})
    if void:
        assert code != 0 and not f, out
    else:
        assert code == 0 and f["ibias_ratio"] == pytest.approx(1.0, rel=1e-4), out


# a missing or garbled input fails both benches

@pytest.mark.parametrize("bench", ["bias", "startup"])
@pytest.mark.parametrize("edit", [
    lambda t: t.replace("Vibm ibm 0 0.6\n", ""),          # the current into IBM missing
    lambda t: t.replace("Vibm ibm 0 0.6\n", "Vibm ibm\n"),  # an element line cut short
], ids=["without_vibm", "garbled_deck"])
def test_missing_or_garbled_input_fails(tmp_path, request, bench, edit):
    control = request.getfixturevalue(f"{bench}_control")
    code, f, out = run_fixture(tmp_path, f"{bench}_fixture.spice", control, edit=edit)
    assert "Vibm ibm 0 0.6" not in (tmp_path / "deck.spice").read_text()
    assert code != 0 and not f, out
