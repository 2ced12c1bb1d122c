"""Tests of canvey.predict_check: the comparison, the parsing of ngspice's output, and
one run of the real decks at tt.

The comparison and the parsing are pure functions, tested on small made-up points.
The last two tests run benches/predict_*.sp with ngspice on build/netlist/ofcc.spice
(make netlist; make check makes it first) at tt, with a stand-in for canvey.predict;
without ngspice, the kit or the netlist they fail.
"""

import os
import sys
import types
from pathlib import Path

import pytest

import canvey
from canvey import cli
from canvey import predict_check as pc
from canvey.predict_check import PredictCheckError

DEVICES = {"x1.xbx.xmtail": "nmos", "x1.xbx.xmtop1": "pmos", "x2.xms1": "nmos", "x1.xcz": "pmos"}
FIGURES = {"beta": 0.9995, "alpha": 1.0005, "gamma": 0.999, "zt0_kohm": 1000.0, "t": 4e4,
           "one_minus_beta": 5e-4, "one_minus_alpha": -5e-4, "idd_ua": 57.0}


def simulated():
    return {"devices": {"x1.xbx.xmtail": {"id": 9e-6, "gm": 1.5e-4},
                        "x1.xbx.xmtop1": {"id": 6e-6, "gm": 9e-5},
                        "x2.xms1": {"id": 1e-12, "gm": 1e-11},
                        "x1.xcz": {"id": 0.0, "gm": 8e-8}},
            "figures": dict(FIGURES)}


def predicted(**changes):
    """The simulated point as a prediction, with changes: path=(id, gm) or figure=value."""
    p = {"devices": {"x1.xbx.xmtail": {"type": "nmos", "id": 9e-6, "gm": 1.5e-4, "role": "tail"},
                     "x1.xbx.xmtop1": {"type": "pmos", "id": 6e-6, "gm": 9e-5, "role": "mirror"},
                     "x2.xms1": {"type": "nmos", "id": 0.0, "gm": 0.0, "role": "start-up"},
                     "x1.xcz": {"type": "pmos", "id": 0.0, "gm": 0.0, "role": "cap"}},
         "figures": dict(FIGURES)}
    for name, value in changes.items():
        if name in FIGURES:
            p["figures"][name] = value
        else:
            p["devices"][name.replace("__", ".")]["id"], p["devices"][name.replace("__", ".")]["gm"] = value
    return p


def judge(p, s=None):
    rows = pc.compare("tt", p, s or simulated(), DEVICES)
    lines, code = pc.verdict(rows)
    return rows, lines, code


# --- the comparison ------------------------------------------------------------------

def test_largest_error_is_picked_from_unequal_errors_in_both_orders():
    a = pc.Row("tt", "x1.xbx.xmtail", pc.ID, "rel", 1.05, 1.0, 0.05, "ok")
    b = pc.Row("ss", "x1.xbx.xmtop1", pc.GM, "rel", 0.88, 1.0, -0.12, "ok")
    info = pc.Row("tt", "t", "T at 1 Hz", "info", 9.0, 1.0, 8.0, "info")  # not gated: never the largest
    assert pc.largest([a, b, info]) is b
    assert pc.largest([info, b, a]) is b


def test_twenty_percent_just_inside_passes_and_just_past_fails():
    _, lines, code = judge(predicted(x1__xbx__xmtail=(9e-6 * 1.199, 1.5e-4), beta=0.9995 * 0.81))
    assert code == 0 and not any(l.startswith("prediction outside") for l in lines)
    assert "largest error: 19.90 % (x1.xbx.xmtail ID at tt)" in lines
    _, lines, code = judge(predicted(x1__xbx__xmtop1=(6e-6, 9e-5 * 1.201)))
    assert code == 1
    assert ("prediction outside 20%: x1.xbx.xmtop1 gm at tt: predicted 108.1 uS, simulated 90 uS, "
            "error +20.10 %") in lines
    assert "largest error: 20.10 % (x1.xbx.xmtop1 gm at tt)" in lines
    _, lines, code = judge(predicted(zt0_kohm=1000.0 * 0.799))
    assert code == 1 and any(l.startswith("prediction outside 20%: zt0_kohm Zt0 at tt: predicted 799,") for l in lines)


def test_errors_held_to_5e_4_absolute_and_a_miss_does_not_fail():
    _, lines, code = judge(predicted(one_minus_beta=5e-4 + 4.99e-4, one_minus_alpha=-5e-4 - 4.99e-4))
    assert code == 0 and not any(l.startswith("predict-errors miss:") for l in lines)
    rows, lines, code = judge(predicted(one_minus_beta=5e-4 + 5.01e-4))
    assert code == 0
    assert [r.status for r in rows if r.name == "one_minus_beta"] == ["miss"]
    assert any(l.startswith("predict-errors miss: one_minus_beta 1 - beta at tt: predicted 0.001001,") for l in lines)


def test_device_predicted_off_passes_under_10_na_and_its_gm_is_not_compared():
    s = simulated()
    s["devices"]["x2.xms1"] = {"id": 9.9e-9, "gm": 1e-4}
    rows, _, code = judge(predicted(), s)
    assert code == 0
    assert [r.status for r in rows if r.name == "x2.xms1"] == ["off", "not compared"]
    s["devices"]["x2.xms1"]["id"] = 10.1e-9
    _, lines, code = judge(predicted(), s)
    assert code == 1
    assert "prediction outside 20%: x2.xms1 ID at tt: predicted off (0 uA), simulated 0.0101 uA, not under 10 nA" in lines


@pytest.mark.parametrize("pid, sid, status, code", [
    (5e-9, 5.5e-9, "ok", 0),            # both under 10 nA, within 20 %
    (5e-9, 9.9e-9, "leak miss", 0),     # both under 10 nA, outside: listed, does not fail
    (5e-9, 10.1e-9, "outside 20%", 1),  # simulated just past 10 nA: gated as any device
    (10.1e-9, 5e-9, "outside 20%", 1),  # predicted just past 10 nA
])
def test_device_at_leakage_level_is_compared_and_a_miss_listed(pid, sid, status, code):
    s = simulated()
    s["devices"]["x2.xms1"] = {"id": sid, "gm": 1e-7}
    rows, lines, got = judge(predicted(x2__xms1=(pid, 1e-6)), s)
    assert got == code
    assert [r.status for r in rows if r.name == "x2.xms1"][0] == status
    listed = [l for l in lines if l.startswith("predict-leakage miss: x2.xms1 ID at tt")]
    assert bool(listed) == (status == "leak miss")
    if status == "leak miss":
        assert lines[-1].endswith("0 predict-errors misses; 1 predict-leakage misses")


def test_capacitor_is_listed_not_compared():
    s = simulated()
    s["devices"]["x1.xcz"] = {"id": 1e-3, "gm": 1.0}
    rows, _, code = judge(predicted(), s)
    assert code == 0 and [r.status for r in rows if r.name == "x1.xcz"] == ["cap", "cap"]


def test_prediction_lacking_a_device_or_a_figure_fails():
    p = predicted()
    del p["devices"]["x1.xbx.xmtop1"]
    with pytest.raises(PredictCheckError, match="no prediction for device x1.xbx.xmtop1"):
        judge(p)
    p = predicted()
    del p["figures"]["gamma"]
    with pytest.raises(PredictCheckError, match="no figure gamma"):
        judge(p)


# --- ngspice's output ------------------------------------------------------------------

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
@n.xdut.x1.xbx.xmtail.nsg13_lv_nmos[ids] = 8.994374e-06
@n.xdut.x1.xbx.xmtail.nsg13_lv_nmos[gm] = 1.574553e-04
@n.xdut.x1.xbx.xmtop1.nsg13_lv_pmos[ids] = -6.408220e-06
@n.xdut.x1.xbx.xmtop1.nsg13_lv_pmos[gm] = 9.221100e-05
beta = 1.00033
"""


def test_device_missing_from_ngspice_output_fails():
    values = pc.parse_values(LOG, ("beta",))
    assert values["@n.xdut.x1.xbx.xmtop1.nsg13_lv_pmos[ids]"] == -6.408220e-06 and values["beta"] == 1.00033
    devices = {"x1.xbx.xmtail": "nmos", "x1.xbx.xmtop1": "pmos", "x1.xbx.xmtop2": "pmos"}
    with pytest.raises(PredictCheckError, match=r"no ids of device x1.xbx.xmtop2 "
                                                r"\(@n.xdut.x1.xbx.xmtop2.nsg13_lv_pmos\[ids\]\)"):
        pc.simulated_point(values, devices)


@pytest.mark.parametrize("garbled", [
    "@n.xdut.x1.xbx.xmtail.nsg13_lv_nmos[gm] = 1.57455x-04",
    "@n.xdut.x1.xbx.xmtail.nsg13_lv_nmos[gm] = ",
    "beta = 1.00033,0.0002",
    "beta = nan",
])
def test_garbled_ngspice_output_line_fails(garbled):
    text = LOG.replace("@n.xdut.x1.xbx.xmtail.nsg13_lv_nmos[gm] = 1.574553e-04\n", "").replace("beta = 1.00033\n", "")
    with pytest.raises(PredictCheckError, match="cannot be read as 'name = number'"):
        pc.parse_values(text + garbled + "\n", ("beta",))


# --- the netlist -------------------------------------------------------------------------

NETLIST = """.subckt ofcc Y X W ZP ZN IBM VDD VSS
x1 Y X W ZP ZN vbn vbp vcn vcp vabn VDD VSS ofcc_core
x2 IBM vbn vbp vcn vcp vabn VDD VSS ofcc_bias
.ends
.subckt ofcc_core Y X W ZP ZN vbn vbp vcn vcp vabn VDD VSS
xbx Y X X gpx gnx vbn vbp vcn vcp vabn VDD VSS ofcc_buf
XCz VDD zt VDD VDD sg13_lv_pmos w={w_cz} l={l_cz}
+ ng={ng_u} m={m_cz}
.ends
.subckt ofcc_bias IBM vbn vbp vcn vcp vabn VDD VSS
XRB br VSS VSS rppd w={w_rb} l={l_rb} m=1 b=0
XMB1 vbn vbn VSS VSS sg13_lv_nmos w={w_un} l={l_u} ng={ng_u} m=1
.ends
.subckt ofcc_buf inp inn out gp gn vbn vbp vcn vcp vabn VDD VSS
XMtail tail vbn VSS VSS sg13_lv_nmos w={w_un} l={l_u} ng={ng_u} m={m_tail}
.ends
"""


def test_devices_come_from_the_netlist_and_the_t_copy_cuts_the_x_buffer_input():
    assert pc.netlist_devices(NETLIST) == {"x1.xbx.xmtail": "nmos", "x1.xcz": "pmos", "x2.xmb1": "nmos"}
    cut = pc.t_netlist(NETLIST)
    assert "xbx Y xfb X gpx gnx" in cut and "Lfb X xfb 1G\nCfb xfb VSS 1\n.ends\n.subckt ofcc_bias" in cut
    with pytest.raises(PredictCheckError, match="ofcc_core's line xbx is not 'xbx Y X X"):
        pc.t_netlist(NETLIST.replace("xbx Y X X", "xbx Y X W"))


# --- the real decks at tt -----------------------------------------------------------------

def _kit_env(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


def _netlist():
    assert pc.NETLIST.is_file(), f"no {pc.NETLIST}: run make netlist (make check does)"
    return pc.NETLIST.read_text()


@pytest.fixture(scope="module")
def tt_values(tmp_path_factory):
    """The three decks at tt, run as predict-check runs them: parsed values by name."""
    text = _netlist()
    devices = pc.netlist_devices(text)
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    old = os.environ.get("PDK")
    os.environ["PDK"] = "ihp-sg13g2"
    try:
        out = tmp_path_factory.mktemp("predict_tt")
        nodesets = pc.nodeset_lines(pc.NODESET.read_text())
        nets = {"op": text, "zt": text, "t": pc.t_netlist(text)}
        values = {}
        for name, path in pc.DECKS.items():
            deck = pc.deck_text(path.read_text(), path.name, "tt", devices=devices if name == "op" else None)
            log = pc.run_deck(name, "tt", out / name, deck, nets[name], nodesets, root / "ihp-sg13g2")
            values.update(pc.parse_values(log, pc.DECK_FIGURES[name]))
    finally:
        if old is None:
            os.environ.pop("PDK")
        else:
            os.environ["PDK"] = old
    return devices, values


def test_real_decks_at_tt_read_every_device_and_agree_with_kirchhoff(tt_values):
    devices, values = tt_values
    s = pc.simulated_point(values, devices)
    assert len(s["devices"]) == len(devices) > 50
    d = s["devices"]
    for buf in ("xbx", "xbw"):
        # The tail carries both input devices, m = 8 against ng = 2 and m = 1: a lost
        # multiplier or a swapped reading misses by far more than 0.5 %.
        tail, in1, in2 = (d[f"x1.{buf}.{n}"]["id"] for n in ("xmtail", "xmin1", "xmin2"))
        assert tail == pytest.approx(in1 + in2, rel=5e-3)
        # The folded branch: top = input + cascode.
        assert d[f"x1.{buf}.xmtop1"]["id"] == pytest.approx(in1 + d[f"x1.{buf}.xmpc1"]["id"], rel=5e-3)
    f = s["figures"]
    assert f["one_minus_beta"] == pytest.approx(1 - f["beta"], abs=6e-6)  # beta is printed to 6 digits
    assert 0.9 < f["beta"] < 1.1 and 0.9 < f["alpha"] < 1.1 and 0.9 < f["gamma"] < 1.1
    # The closed loop from the open-loop gain: beta = T / (1 + T) within the pair's
    # common-mode term, a few 1e-3 (design review D13).
    assert abs(f["beta"] - f["t"] / (1 + f["t"])) < 5e-3 and f["t"] > 100


def test_make_predict_check_names_a_device_predicted_30_percent_high(tt_values, tmp_path, monkeypatch, capsys):
    devices, values = tt_values
    s = pc.simulated_point(values, devices)
    p = {"devices": {path: {"type": t, "id": s["devices"][path]["id"], "gm": s["devices"][path]["gm"], "role": "x"}
                     for path, t in devices.items()},
         "figures": dict(s["figures"])}
    p["devices"]["x1.xbx.xmtail"]["id"] *= 1.3
    stand_in = types.ModuleType("canvey.predict")
    stand_in.predict_point = lambda corner, temp, vdd, res: p if (corner, temp, vdd, res) == ("tt", 27.0, 1.2, "typ") \
        else pytest.fail(f"predict_point asked at {corner} {temp} {vdd} {res}")
    monkeypatch.setitem(sys.modules, "canvey.predict", stand_in)
    monkeypatch.setattr(canvey, "predict", stand_in, raising=False)
    _kit_env(monkeypatch)
    code = cli.main(["predict-check", "--corners", "tt", "--out", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 1
    failed = [l for l in out.splitlines() if l.startswith("prediction outside 20%:")]
    assert len(failed) == 1 and failed[0].startswith("prediction outside 20%: x1.xbx.xmtail ID at tt:")
    assert "error +30.00 %" in failed[0] and "largest error: 30.00 % (x1.xbx.xmtail ID at tt)" in out


def test_error_line_in_the_ngspice_log_fails_the_run(tmp_path, monkeypatch):
    # A device that the circuit lacks: ngspice goes on with exit code 0 and an error line.
    _kit_env(monkeypatch)
    text = _netlist()
    devices = dict(pc.netlist_devices(text), **{"x1.xbx.xmnone": "nmos"})
    deck = pc.deck_text(pc.DECKS["op"].read_text(), "predict_op.sp", "tt", devices=devices)
    with pytest.raises(PredictCheckError, match=r"(?s)ngspice failed on predict_op.sp at tt \(exit 0, .*"
                                                r"no such device or model name n.xdut.x1.xbx.xmnone"):
        pc.run_deck("op", "tt", tmp_path / "op", deck, text, pc.nodeset_lines(pc.NODESET.read_text()),
                    Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2")


# --- the starting guesses of benches/ofcc_nodeset.sym ------------------------------------

NODESET_IF = '''K {type=netlist_commands
format="
.if (vdd < 1.14)
.nodeset v(xdut.vbn)=0.430 v(xdut.vbp)=0.543
+ v(xdut.vcn)=0.607
.else
.nodeset v(xdut.vbn)=0.430 v(xdut.vbp)=0.663
.endif
"}
'''


def test_nodeset_block_of_if_lines_is_read_whole():
    text = pc.nodeset_lines(NODESET_IF)
    assert text.splitlines()[0] == ".if (vdd < 1.14)" and text.splitlines()[-1] == ".endif"
    assert text.count(".nodeset") == 2 and "+ v(xdut.vcn)=0.607" in text
    assert pc.nodeset_lines(pc.NODESET.read_text()).count(".nodeset") == 3


@pytest.mark.parametrize("change, says", [
    (lambda t: t.replace(".endif\n", ""), "an .if without its .endif"),
    (lambda t: t.replace(".if (vdd < 1.14)\n", "").replace(".else\n", "").replace(".endif\n", ""),
     "2 lines start with '.nodeset', not one"),
])
def test_nodeset_block_garbled_fails(change, says):
    with pytest.raises(PredictCheckError, match=says):
        pc.nodeset_lines(change(NODESET_IF))
