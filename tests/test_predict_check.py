import os
import re
import sys
import types
from pathlib import Path

import pytest

import canvey
from canvey import cli
from canvey import predict_check
from canvey.predict_check import PredictCheckError

DEVICES = {"x1.xbx.xmtail": "nmos", "x1.xbx.xmtop1": "pmos", "x2.xms1": "nmos", "x1.xcz": "pmos"}
FIGURES = {"beta": 0.9995, "alpha": 1.0005, "gamma": 0.999, "zt0_kohm": 1000.0, "t": 4e4, "t_1khz": 2e4,
           "one_minus_beta": 5e-4, "one_minus_alpha": -5e-4, "idd_ua": 57.0}


def simulated():
    return {"devices": {"x1.xbx.xmtail": {"id": 9e-6, "gm": 1.5e-4},
                        "x1.xbx.xmtop1": {"id": 6e-6, "gm": 9e-5},
                        "x2.xms1": {"id": 1e-12, "gm": 1e-11},
                        "x1.xcz": {"id": 0.0, "gm": 8e-8}},
            "figures": dict(FIGURES)}


def predicted(**changes):
    """The simulated point as a prediction, with changes: path=(id, gm) or figure=value."""
    prediction = {"devices": {"x1.xbx.xmtail": {"type": "nmos", "id": 9e-6, "gm": 1.5e-4, "role": "tail"},
                              "x1.xbx.xmtop1": {"type": "pmos", "id": 6e-6, "gm": 9e-5, "role": "mirror"},
                              "x2.xms1": {"type": "nmos", "id": 0.0, "gm": 0.0, "role": "start-up"},
                              "x1.xcz": {"type": "pmos", "id": 0.0, "gm": 0.0, "role": "cap"}},
                  "figures": dict(FIGURES)}
    for name, value in changes.items():
        if name in FIGURES:
            prediction["figures"][name] = value
        else:
            device = prediction["devices"][name.replace("__", ".")]
            device["id"], device["gm"] = value
    return prediction


def judge(prediction, point=None):
    rows = predict_check.compare("tt", prediction, point or simulated(), DEVICES)
    lines, code = predict_check.verdict(rows)
    return rows, lines, code


# the comparison

def test_largest_error_is_picked_from_unequal_errors_in_both_orders():
    a = predict_check.Row("tt", "x1.xbx.xmtail", predict_check.ID, "rel", 1.05, 1.0, 0.05, "ok")
    b = predict_check.Row("ss", "x1.xbx.xmtop1", predict_check.GM, "rel", 0.88, 1.0, -0.12, "ok")
    info = predict_check.Row("tt", "t", "T at 1 Hz", "info", 9.0, 1.0, 8.0, "info")  # not gated: never the largest
    assert predict_check.largest([a, b, info]) is b
    assert predict_check.largest([info, b, a]) is b


def test_twenty_percent_just_inside_passes_and_just_past_fails():
    _, lines, code = judge(predicted(x1__xbx__xmtail=(9e-6 * 1.199, 1.5e-4), beta=0.9995 * 0.81))
    assert code == 0 and not any(line.startswith("prediction outside") for line in lines)
    assert "largest error: 19.90 % (x1.xbx.xmtail ID at tt)" in lines
    _, lines, code = judge(predicted(x1__xbx__xmtop1=(6e-6, 9e-5 * 1.201)))
    assert code == 1
    assert ("prediction outside 20%: x1.xbx.xmtop1 gm at tt: predicted 108.1 uS, simulated 90 uS, "
            "error +20.10 %") in lines
    assert "largest error: 20.10 % (x1.xbx.xmtop1 gm at tt)" in lines
    _, lines, code = judge(predicted(zt0_kohm=1000.0 * 0.799))
    assert code == 1
    assert any(line.startswith("prediction outside 20%: zt0_kohm Zt0 at tt: predicted 799,") for line in lines)


def test_loop_gain_at_1_khz_is_gated_and_at_1_hz_printed_only():
    _, lines, code = judge(predicted(t_1khz=2e4 * 1.199, t=4e4 * 3))
    assert code == 0 and not any(line.startswith("prediction outside") for line in lines)
    rows, lines, code = judge(predicted(t_1khz=2e4 * 0.799))
    assert code == 1
    assert [r.status for r in rows if r.name == "t_1khz"] == ["outside 20%"]
    assert any(line.startswith("prediction outside 20%: t_1khz T at 1 kHz at tt: predicted 15980, simulated 20000,")
               for line in lines)


def test_errors_held_to_5e_4_absolute_and_a_miss_does_not_fail():
    _, lines, code = judge(predicted(one_minus_beta=5e-4 + 4.99e-4, one_minus_alpha=-5e-4 - 4.99e-4))
    assert code == 0 and not any(line.startswith("predict-errors miss:") for line in lines)
    rows, lines, code = judge(predicted(one_minus_beta=5e-4 + 5.01e-4))
    assert code == 0
    assert [r.status for r in rows if r.name == "one_minus_beta"] == ["miss"]
    assert any(line.startswith("predict-errors miss: one_minus_beta 1 - beta at tt: predicted 0.001001,")
               for line in lines)


def test_device_predicted_off_passes_under_10_na_and_its_gm_is_not_compared():
    point = simulated()
    point["devices"]["x2.xms1"] = {"id": 9.9e-9, "gm": 1e-4}
    rows, _, code = judge(predicted(), point)
    assert code == 0
    assert [r.status for r in rows if r.name == "x2.xms1"] == ["off", "not compared"]
    point["devices"]["x2.xms1"]["id"] = 10.1e-9
    _, lines, code = judge(predicted(), point)
    assert code == 1
    assert ("prediction outside 20%: x2.xms1 ID at tt: predicted off (0 uA), simulated 0.0101 uA, "
            "not under 10 nA") in lines


@pytest.mark.parametrize("predicted_id, simulated_id, status, code", [
    (5e-9, 5.5e-9, "ok", 0),            # both under 10 nA, within 20 %
    (5e-9, 9.9e-9, "leak miss", 0),     # both under 10 nA, outside: listed, does not fail
    (5e-9, 10.1e-9, "outside 20%", 1),  # simulated just past 10 nA: gated as any device
    (10.1e-9, 5e-9, "outside 20%", 1),  # predicted just past 10 nA
])
def test_device_at_leakage_level_is_compared_and_a_miss_listed(predicted_id, simulated_id, status, code):
    point = simulated()
    point["devices"]["x2.xms1"] = {"id": simulated_id, "gm": 1e-7}
    rows, lines, got = judge(predicted(x2__xms1=(predicted_id, 1e-6)), point)
    assert got == code
    assert [r.status for r in rows if r.name == "x2.xms1"][0] == status
    listed = [line for line in lines if line.startswith("predict-leakage miss: x2.xms1 ID at tt")]
    assert bool(listed) == (status == "leak miss")
    if status == "leak miss":
        assert lines[-1].endswith("0 predict-errors misses; 1 predict-leakage misses")


@pytest.mark.parametrize("amps, code, status", [(1e-3, 1, "cap conducts"), (-1e-3, 1, "cap conducts"),
                                                (1.1e-8, 1, "cap conducts"), (9e-9, 0, "cap"),
                                                (1e-12, 0, "cap")])
def test_capacitor_current_over_the_off_floor_fails(amps, code, status):
    point = simulated()
    point["devices"]["x1.xcz"] = {"id": amps, "gm": 1.0}
    rows, lines, exit_code = judge(predicted(), point)
    assert exit_code == code and [r.status for r in rows if r.name == "x1.xcz"] == [status, "not compared"]
    assert any(line.startswith("capacitor conducts: x1.xcz ID at tt") for line in lines) == bool(code)


def test_prediction_lacking_a_device_or_a_figure_fails():
    prediction = predicted()
    del prediction["devices"]["x1.xbx.xmtop1"]
    with pytest.raises(PredictCheckError, match="no prediction for device x1.xbx.xmtop1"):
        judge(prediction)
    prediction = predicted()
    del prediction["figures"]["gamma"]
    with pytest.raises(PredictCheckError, match="no figure gamma"):
        judge(prediction)


# ngspice's output

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
@n.xdut.x1.xbx.xmtail.nsg13_lv_nmos[ids] = 8.994374e-06
@n.xdut.x1.xbx.xmtail.nsg13_lv_nmos[gm] = 1.574553e-04
@n.xdut.x1.xbx.xmtop1.nsg13_lv_pmos[ids] = -6.408220e-06
@n.xdut.x1.xbx.xmtop1.nsg13_lv_pmos[gm] = 9.221100e-05
beta = 1.00033
"""


def test_device_missing_from_ngspice_output_fails():
    values = predict_check.parse_values(LOG, ("beta",))
    assert values["@n.xdut.x1.xbx.xmtop1.nsg13_lv_pmos[ids]"] == -6.408220e-06 and values["beta"] == 1.00033
    devices = {"x1.xbx.xmtail": "nmos", "x1.xbx.xmtop1": "pmos", "x1.xbx.xmtop2": "pmos"}
    with pytest.raises(PredictCheckError, match=r"no ids of device x1.xbx.xmtop2 "
                                                r"\(@n.xdut.x1.xbx.xmtop2.nsg13_lv_pmos\[ids\]\)"):
        predict_check.simulated_point(values, devices)


@pytest.mark.parametrize("garbled", [
    "@n.xdut.x1.xbx.xmtail.nsg13_lv_nmos[gm] = 1.57455x-04",
    "@n.xdut.x1.xbx.xmtail.nsg13_lv_nmos[gm] = ",
    "beta = 1.00033,0.0002",
    "beta = nan",
])
def test_garbled_ngspice_output_line_fails(garbled):
    text = LOG.replace("@n.xdut.x1.xbx.xmtail.nsg13_lv_nmos[gm] = 1.574553e-04\n", "").replace("beta = 1.00033\n", "")
    with pytest.raises(PredictCheckError, match="cannot be read as 'name = number'"):
        predict_check.parse_values(text + garbled + "\n", ("beta",))


# the netlist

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
    assert predict_check.netlist_devices(NETLIST) == {"x1.xbx.xmtail": "nmos", "x1.xcz": "pmos", "x2.xmb1": "nmos"}
    cut = predict_check.t_netlist(NETLIST)
    assert "xbx Y xfb X gpx gnx" in cut and "Lfb X xfb 1G\nCfb xfb VSS 1\n.ends\n.subckt ofcc_bias" in cut
    with pytest.raises(PredictCheckError, match="ofcc_core's line xbx is not 'xbx Y X X"):
        predict_check.t_netlist(NETLIST.replace("xbx Y X X", "xbx Y X W"))


# the progress lines, with ngspice and the predictor stood in for

def test_progress_names_each_run_as_it_ends(tmp_path, monkeypatch):
    _kit_env(monkeypatch)
    netlist = tmp_path / "ofcc.spice"
    netlist.write_text(NETLIST)
    devices = predict_check.netlist_devices(NETLIST)
    op = "".join(f"{predict_check.probe(path, type_, quantity)} = 1e-06\n"
                 for path, type_ in devices.items() for quantity in ("ids", "gm"))
    logs = {"op": op + "".join(f"{name} = {FIGURES[name]}\n" for name in predict_check.DECK_FIGURES["op"]),
            "zt": f"zt0_kohm = {FIGURES['zt0_kohm']}\n",
            "t": f"t = {FIGURES['t']}\nt_1khz = {FIGURES['t_1khz']}\n"}
    ran = []

    def run_deck(name, corner, folder, deck, netlist_text, nodesets, kit):
        ran.append((corner, name))
        return logs[name]

    point = {"devices": {path: {"type": type_, "id": 1e-6, "gm": 1e-6, "role": "mirror"}
                         for path, type_ in devices.items()},
             "figures": dict(FIGURES)}
    stand_in = types.ModuleType("canvey.cell")
    stand_in.predict_point = lambda corner, temp, vdd, res: point
    monkeypatch.setitem(sys.modules, "canvey.cell", stand_in)
    monkeypatch.setattr(canvey, "cell", stand_in, raising=False)
    monkeypatch.setattr(predict_check, "run_deck", run_deck)
    lines = []
    out = tmp_path / "runs"
    assert predict_check.check(corners=("tt", "ss"), jobs=2, out=out, netlist=netlist, say=lines.append) == 0
    assert lines[0] == (f"predict-check: 3 MOS devices of {netlist}, corners tt, ss, 27 C, 1.2 V, res typ; "
                        f"canvey.predict at each corner, then 6 ngspice runs, 2 at once, in {out}")
    progress = lines[1:7]
    for k, line in enumerate(progress, 1):
        assert re.fullmatch(rf"predict-check: {k} of 6: (tt|ss) (op|zt|t) \(predict_\2\.sp\), \d+\.\d s", line), line
    named = sorted(tuple(line.split(": ")[2].split(" (")[0].split()) for line in progress)
    assert named == sorted(ran) == sorted((corner, deck) for corner in ("tt", "ss") for deck in ("op", "zt", "t"))
    assert lines[7].startswith("\ntt, 27 C, 1.2 V, res typ:")
    assert lines[-1].startswith("predict-check: pass: 0 of ")


# the real decks at tt

def _kit_env(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    if not os.environ.get("PDK_ROOT"):
        monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


def _netlist():
    assert predict_check.NETLIST.is_file(), f"no {predict_check.NETLIST}: run make netlist (make check does)"
    return predict_check.NETLIST.read_text()


@pytest.fixture(scope="module")
def tt_values(tmp_path_factory):
    """The three decks at tt, run as predict-check runs them: parsed values by name."""
    text = _netlist()
    devices = predict_check.netlist_devices(text)
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    old = os.environ.get("PDK")
    os.environ["PDK"] = "ihp-sg13g2"
    try:
        out = tmp_path_factory.mktemp("predict_tt")
        nodesets = predict_check.nodeset_lines(predict_check.NODESET.read_text())
        nets = {"op": text, "zt": text, "t": predict_check.t_netlist(text)}
        values = {}
        for name, path in predict_check.DECKS.items():
            deck = predict_check.deck_text(path.read_text(), path.name, "tt", devices=devices if name == "op" else None)
            log = predict_check.run_deck(name, "tt", out / name, deck, nets[name], nodesets, root / "ihp-sg13g2")
            values.update(predict_check.parse_values(log, predict_check.DECK_FIGURES[name]))
    finally:
        if old is None:
            os.environ.pop("PDK")
        else:
            os.environ["PDK"] = old
    return devices, values


def test_real_decks_at_tt_read_every_device_and_agree_with_kirchhoff(tt_values):
    devices, values = tt_values
    point = predict_check.simulated_point(values, devices)
    assert len(point["devices"]) == len(devices) > 50
    found = point["devices"]
    for buf in ("xbx", "xbw"):
        # the tail carries both input devices, m = 8 against ng = 2 and m = 1: a lost
        # multiplier or a swapped reading misses by far more than 0.5 %.
        tail, in1, in2 = (found[f"x1.{buf}.{n}"]["id"] for n in ("xmtail", "xmin1", "xmin2"))
        assert tail == pytest.approx(in1 + in2, rel=5e-3)
        # the folded branch, top = input + cascode
        assert found[f"x1.{buf}.xmtop1"]["id"] == pytest.approx(in1 + found[f"x1.{buf}.xmpc1"]["id"], rel=5e-3)
    figures = point["figures"]
    assert figures["one_minus_beta"] == pytest.approx(1 - figures["beta"], abs=6e-6)  # beta is printed to 6 digits
    assert 0.9 < figures["beta"] < 1.1 and 0.9 < figures["alpha"] < 1.1 and 0.9 < figures["gamma"] < 1.1
    # the closed loop from the open-loop gain: beta = T / (1 + T) within the pair's
    # common-mode term, a few 1e-3 (design review D13).
    assert abs(figures["beta"] - figures["t"] / (1 + figures["t"])) < 5e-3 and figures["t"] > 100


def test_loop_gain_at_1_khz_and_1_08_v_against_predict_t(tmp_path):
    # where the amplifier's budget asks T >= 80 dB (tt, 27 C, 1.08 V, 1 kHz): ngspice 21 780
    # (86.8 dB), predicted 23 200, +6.5 %; a factor of 2 either way is far outside 20 %
    from canvey import cell
    text = _netlist()
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    deck = predict_check.deck_text(predict_check.DECKS["t"].read_text(), "predict_t.sp", "tt", vdd=1.08)
    log = predict_check.run_deck("t", "tt", tmp_path / "t", deck, predict_check.t_netlist(text),
                                 predict_check.nodeset_lines(predict_check.NODESET.read_text()), root / "ihp-sg13g2")
    measured = predict_check.parse_values(log, predict_check.DECK_FIGURES["t"])
    assert measured["t_1khz"] >= 1e4
    figures = cell.predict_point("tt", 27.0, 1.08, "typ")["figures"]
    assert figures["t_1khz"] == pytest.approx(measured["t_1khz"], rel=0.20)


def test_make_predict_check_names_a_device_predicted_30_percent_high(tt_values, tmp_path, monkeypatch, capsys):
    devices, values = tt_values
    point = predict_check.simulated_point(values, devices)
    found = point["devices"]
    prediction = {"devices": {path: {"type": type_, "id": found[path]["id"], "gm": found[path]["gm"], "role": "x"}
                              for path, type_ in devices.items()},
                  "figures": dict(point["figures"])}
    prediction["devices"]["x1.xbx.xmtail"]["id"] *= 1.3
    stand_in = types.ModuleType("canvey.cell")
    stand_in.predict_point = lambda corner, temp, vdd, res: prediction \
        if (corner, temp, vdd, res) == ("tt", 27.0, 1.2, "typ") \
        else pytest.fail(f"predict_point asked at {corner} {temp} {vdd} {res}")
    monkeypatch.setitem(sys.modules, "canvey.cell", stand_in)
    monkeypatch.setattr(canvey, "cell", stand_in, raising=False)
    _kit_env(monkeypatch)
    code = cli.main(["predict-check", "--corners", "tt", "--out", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 1
    failed = [line for line in out.splitlines() if line.startswith("prediction outside 20%:")]
    assert len(failed) == 1 and failed[0].startswith("prediction outside 20%: x1.xbx.xmtail ID at tt:")
    assert "error +30.00 %" in failed[0] and "largest error: 30.00 % (x1.xbx.xmtail ID at tt)" in out


def test_error_line_in_the_ngspice_log_fails_the_run(tmp_path, monkeypatch):
    # a device that the circuit lacks, on which ngspice exits with 0 and prints an error line
    _kit_env(monkeypatch)
    text = _netlist()
    devices = dict(predict_check.netlist_devices(text), **{"x1.xbx.xmnone": "nmos"})
    deck = predict_check.deck_text(predict_check.DECKS["op"].read_text(), "predict_op.sp", "tt", devices=devices)
    with pytest.raises(PredictCheckError, match=r"(?s)ngspice failed on predict_op.sp at tt \(exit 0, .*"
                                                r"no such device or model name n.xdut.x1.xbx.xmnone"):
        predict_check.run_deck("op", "tt", tmp_path / "op", deck, text,
                               predict_check.nodeset_lines(predict_check.NODESET.read_text()),
                               Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2")


# the starting guesses of benches/ofcc_nodeset.sym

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
    text = predict_check.nodeset_lines(NODESET_IF)
    assert text.splitlines()[0] == ".if (vdd < 1.14)" and text.splitlines()[-1] == ".endif"
    assert text.count(".nodeset") == 2 and "+ v(xdut.vcn)=0.607" in text
    assert predict_check.nodeset_lines(predict_check.NODESET.read_text()).count(".nodeset") == 3


@pytest.mark.parametrize("change, says", [
    (lambda t: t.replace(".endif\n", ""), "an .if without its .endif"),
    (lambda t: t.replace(".if (vdd < 1.14)\n", "").replace(".else\n", "").replace(".endif\n", ""),
     "2 lines start with '.nodeset', not one"),
])
def test_nodeset_block_garbled_fails(change, says):
    with pytest.raises(PredictCheckError, match=says):
        predict_check.nodeset_lines(change(NODESET_IF))
