"""Tests of canvey.predict and canvey.sizing on the full tables of build/tables
(make check builds them first) and design/ofcc.param.

Hand calculations (tt, 27 C, 1.2 V):
  - one device: gm/ID = 2 / (VGS - VTH + 2 n Ut), n = 1.35, Ut = kT/q = 25.85 mV, for
    MB1 (near strong inversion) and the input pair (near weak), held to 25 %: a factor
    of 2 cannot pass. Two cases written for the first sizing, MB2's gm/ID against
    1 / (n Ut) and the multiplier's current by the weak-inversion equation
    I = n Ut ln(K) / R, no longer hold on the sized design and stay as listed misses.
  - one mirror: the tail is m_tail unit devices at MB1's gate voltage, so its current
    is m_tail times MB1's, within the drain-voltage difference (5 %).
"""

import math
import shutil
from pathlib import Path

import pytest

from canvey import params, predict, sizing

UT = 1.380649e-23 * 300.15 / 1.602176634e-19
N_SLOPE = 1.35


@pytest.fixture(scope="module")
def tt():
    return predict.predict_point("tt", 27.0, 1.2, "typ")


@pytest.mark.xfail(reason="listed miss: the sized design (mirrors at gm/ID 12) has MB1 and MB2 in moderate "
                          "to strong inversion, where the weak-inversion equation does not hold: "
                          "0.72 uA by hand against 1.25 uA predicted (predict-check: 1.27 uA in ngspice)",
                   strict=False)
def test_bias_current_against_the_weak_inversion_equation(tt):
    p = params.read()
    hand = N_SLOPE * UT * math.log(p["k_b"]) / tt["r_bias"]
    assert tt["devices"]["x2.xmb2"]["id"] == pytest.approx(hand, rel=0.25)


@pytest.mark.xfail(reason="listed miss: MB2 is no longer in weak inversion on the sized design: gm/ID 16.8 "
                          "predicted (ngspice 16.6) against 1 / (n Ut) = 28.6", strict=False)
def test_gm_of_a_weak_inversion_device_against_id_over_n_ut(tt):
    gm_id = tt["devices"]["x2.xmb2"]["gm"] / tt["devices"]["x2.xmb2"]["id"]
    assert gm_id == pytest.approx(1 / (N_SLOPE * UT), rel=0.25)


@pytest.mark.parametrize("name", ["x2.xmb1", "x1.xbx.xmin2"])
def test_gm_of_a_device_against_the_hand_formula(tt, name):
    # gm/ID = 2 / (VGS - VTH + 2 n Ut): the square law's 2 / Vov in strong inversion,
    # 1 / (n Ut) in weak. MB1 is near strong inversion, the pair near weak.
    d = tt["devices"][name]
    hand = 2 / (d["vgs"] - d["vth"] + 2 * N_SLOPE * UT)
    assert d["gm"] / d["id"] == pytest.approx(hand, rel=0.25)


def test_tail_mirror_against_its_unit_count(tt):
    p = params.read()
    d = tt["devices"]
    assert d["x1.xbx.xmtail"]["id"] == pytest.approx(p["m_tail"] * d["x2.xmb1"]["id"], rel=0.05)
    # and the pair shares it equally
    assert d["x1.xbx.xmin1"]["id"] == pytest.approx(d["x1.xbx.xmtail"]["id"] / 2, rel=1e-6)


def test_supply_current_is_the_sum_of_its_branches(tt):
    assert tt["figures"]["idd_ua"] == pytest.approx(sum(tt["branches"].values()) * 1e6, rel=1e-9)


def write_targets(tmp_path, change):
    text = sizing.TARGETS.read_text()
    text = change(text)
    path = tmp_path / "targets.toml"
    path.write_text(text)
    return path


def run_leaves_file_alone(tmp_path, targets, match):
    out = tmp_path / "ofcc.param"
    shutil.copy(params.PARAM_FILE, out)
    before = out.read_bytes()
    with pytest.raises(sizing.SizingError, match=match):
        sizing.run(targets, out, say=lambda line: None, points=[("tt", 27.0, 1.2)])
    assert out.read_bytes() == before


@pytest.mark.parametrize("old, new, says", [
    ("tail = 8", "", "currents: missing key tail"),
    ("unit_current_ua = 1.1", "unit_current_ua = -1.1", "bias.unit_current_ua = -1.1: a current must be positive"),
    ("gm_id = 21.3", "gm_id = 45", r"w_pair \(input pair\): gm/ID = 45 1/V is above the largest"),
    ("[currents]", "[currents", "garbled"),
])
def test_bad_targets_stop_with_their_name(tmp_path, old, new, says):
    # a missing key, a negative current, a gm/ID outside the tables, a garbled file
    assert old in sizing.TARGETS.read_text()
    targets = write_targets(tmp_path, lambda t: t.replace(old, new))
    run_leaves_file_alone(tmp_path, targets, says)


def test_cascode_out_of_saturation_at_the_low_supply_is_refused_by_name(tmp_path):
    # Mirrors asked to keep 0.3 V under their cascodes push vcn up, and the
    # self-biased cascode over the fold mirror out of saturation at 1.08 V.
    targets = write_targets(tmp_path, lambda t: t.replace("mirror_vds_n = 0.23", "mirror_vds_n = 0.3"))
    run_leaves_file_alone(tmp_path, targets, r"refused: out of saturation at 1.08 V, tt, 27 C: .*x1\.xbx\.xmnc1")


def test_sizing_of_the_targets_gives_the_committed_parameter_file(tmp_path):
    # One point of the 45 for time; the full run is `canvey size`.
    out = tmp_path / "ofcc.param"
    said = []
    sizing.run(sizing.TARGETS, out, say=said.append, points=[("ff_rlo", 125.0, 1.32)])
    assert params.read(out) == params.read(params.PARAM_FILE)
    assert any(line.startswith("size: idd_ua binds at ff_rlo 125 C 1.32 V") for line in said)
