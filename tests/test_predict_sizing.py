# the full tables of build/tables are needed (make check builds them first)

import math
import re
import shlex
import shutil
import subprocess
from pathlib import Path

import pytest

from canvey import bias, cell, cli, params, predict, sizing, tables

UT = 1.380649e-23 * 300.15 / 1.602176634e-19
N_SLOPE = 1.35

# rppd at res_typ, 27 C, read from libs.tech/ngspice/models: rsh_rppd = 260 ohm/sq
# (cornerRES.lib; 234 at res_bcs, 286 at res_wcs), and in resistors_mod.lib an end
# resistance rzspec / w at each end, rzspec = 35 ohm um, over a body as wide as
# w + 0.012 um (weff = w + 0.006 um in the subcircuit, xw = 0.006 in its r3_cmc model)
RPPD_SHEET = 260.0
RPPD_END = 35e-6
RPPD_WIDEN = 0.012e-6

# the devices whose source is at VDD, as the predictor's supply branches list them
SUPPLY = [name for names in predict.BRANCHES.values() for name in names]
PAIRS = ["x1.xbx.xmtail", "x1.xbx.xmin1", "x1.xbx.xmin2",
         "x1.xbw.xmtail", "x1.xbw.xmin1", "x1.xbw.xmin2"]


@pytest.fixture(scope="module")
def tt():
    return cell.predict_point("tt", 27.0, 1.2, "typ")


def rppd_hand(p):
    """RB1 + RB2 of design/ofcc_bias.sch: two bars of w_rb x l_rb in series, res_typ, 27 C."""
    bar = RPPD_SHEET * p["l_rb"] / (p["w_rb"] + RPPD_WIDEN) + 2 * RPPD_END / p["w_rb"]
    return 2 * bar


@pytest.fixture(scope="module")
def tt_op(tmp_path_factory):
    """An op of bench app (benches/app.sch as make netlist writes it) at tt, 27 C, 1.2 V: the
    supply current and the drain current of each device of SUPPLY and PAIRS, in A."""
    from bench_netlist import env, netlist, param_lines
    folder = tmp_path_factory.mktemp("app_op")
    first, rest = netlist(folder, "app").read_text().split("\n", 1)
    probes = [f"@n.xdut.{name}.nsg13_lv_pmos[ids]" for name in SUPPLY]
    probes += [f"@n.xdut.{name}.nsg13_lv_nmos[ids]" for name in PAIRS]
    deck = first + "\n" + param_lines() + rest
    start, end = deck.index(".control"), deck.index(".endc") + len(".endc")
    deck = (deck[:start] + ".control\nset num_threads=1\nop\necho \"idd = $&i(vdd)\"\n"
            + "".join(f"print {probe}\n" for probe in probes) + "quit\n.endc" + deck[end:])
    for line in (".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".param vdd=1.2"):
        assert line in deck, line
    (folder / "op.spice").write_text(deck.replace(".lib cornerMOSlv.lib mos_tt", ".lib cornerMOSlv.lib mos_tt\n.temp 27"))
    shutil.copy(Path(env()["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    run = subprocess.run(["ngspice", "-b", "op.spice"], capture_output=True, text=True, cwd=folder, env=env())
    found = dict(re.findall(r"^(idd|@n\.xdut\.\S+) = (\S+)$", run.stdout, re.M))
    assert run.returncode == 0 and set(found) == {"idd", *probes}, run.stdout + run.stderr
    ids = {name: abs(float(found[probe])) for name, probe in zip(SUPPLY + PAIRS, probes)}
    return {"idd": -float(found["idd"]), "ids": ids}


@pytest.mark.xfail(reason="listed miss: the sized design (mirrors at gm/ID 12) has MB1 and MB2 in moderate "
                          "to strong inversion, where the weak-inversion equation does not hold: "
                          "0.68 uA from the hand formula against 1.08 uA predicted (predict-check: 1.09 uA in ngspice; "
                          "K = 4, commit 8d0f2b4)",
                   strict=True, raises=AssertionError)
def test_bias_current_against_the_weak_inversion_equation(tt):
    # n Ut ln(4) / R = 1.35 x 25.87 mV x 1.386 / 70.70 kOhm = 0.684 uA
    p = params.read()
    hand = N_SLOPE * UT * math.log(p["k_b"]) / rppd_hand(p)
    assert tt["devices"]["x2.xmb2"]["id"] == pytest.approx(hand, rel=0.25)


@pytest.mark.xfail(reason="listed miss: MB2 is no longer in weak inversion on the sized design: gm/ID 19.1 "
                          "predicted (ngspice 19.0) against 1 / (n Ut) = 28.6 (commit 8d0f2b4)",
                   strict=True, raises=AssertionError)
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


def test_tail_mirror_against_its_unit_count(tt, tt_op):
    p = params.read()
    d = tt["devices"]
    assert d["x1.xbx.xmtail"]["id"] == pytest.approx(p["m_tail"] * d["x2.xmb1"]["id"], rel=0.05)

    # tail and halves against ngspice: 8.59 and 4.29 uA predicted in both buffers, 8.71 and
    # 4.36 / 4.36 uA simulated (-1.4 %); a whole tail in one half is a factor of 2
    for name in PAIRS:
        assert d[name]["id"] == pytest.approx(tt_op["ids"][name], rel=0.05), name


def test_supply_current_against_the_app_bench(tt, tt_op):
    # ngspice: 55.41 uA from Vdd and through the devices of the branches, so the branches are
    # whole (the smallest, MZP at 1.08 uA, is 1.9 % of the total)
    simulated = tt_op["ids"]
    assert sum(simulated[name] for name in SUPPLY) == pytest.approx(tt_op["idd"], rel=2e-3)

    # 54.28 uA predicted, -2.0 %: a factor of 2 is far outside 5 %
    assert tt["figures"]["idd_ua"] * 1e-6 == pytest.approx(tt_op["idd"], rel=0.05)

    # branch by branch within 10 %, the worst -5.2 % (the W output and the ZP copy); a lost
    # branch is -100 %
    for label, names in predict.BRANCHES.items():
        assert tt["branches"][label] == pytest.approx(sum(simulated[name] for name in names), rel=0.10), label

    # the predicted total is the sum of the branches, each device once
    total = sum(tt["devices"][name]["id"] for name in SUPPLY)
    assert len(set(SUPPLY)) == len(SUPPLY)
    assert tt["figures"]["idd_ua"] == pytest.approx(total * 1e6, rel=1e-9)
    assert sum(tt["branches"].values()) == pytest.approx(total, rel=1e-9)

    # the budget holds on both
    assert tt["figures"]["idd_ua"] <= predict.IDD_BUDGET_UA
    assert tt_op["idd"] * 1e6 <= predict.IDD_BUDGET_UA


@pytest.mark.parametrize("change, says", [
    (lambda b: {k: tuple(n for n in v if n != "x2.xmd4") for k, v in b.items()}, "not counted x2.xmd4"),
    (lambda b: dict(b, extra=("x1.xmzp",)), "counted twice x1.xmzp"),
    (lambda b: dict(b, extra=("x2.xmd5",)), "not at VDD x2.xmd5"),
])
def test_supply_branches_that_miss_or_repeat_a_device_stop(monkeypatch, change, says):
    cell = {device.name: device for device in predict.devices(params.read())}
    assert set(predict.branches(cell)) == set(predict.BRANCHES)
    monkeypatch.setattr(predict, "BRANCHES", change(predict.BRANCHES))
    with pytest.raises(predict.PredictError, match=f"do not count every device at VDD once: .*{says}"):
        predict.branches(cell)


@pytest.mark.parametrize("idd, says", [
    (65.01, "refused: predicted idd 65.01 uA at tt, 27 C, 1.2 V, over the 65 uA budget"),
    (64.99, None),
    (float("nan"), "no predicted supply current at tt, 27 C, 1.2 V: nan"),
    (None, "no predicted supply current at tt, 27 C, 1.2 V: None"),
])
def test_supply_budget_just_past_and_just_inside(idd, says):
    figures = {} if idd is None else {"idd_ua": idd}
    if says:
        with pytest.raises(sizing.SizingError, match=re.escape(says)):
            sizing.idd_budget(figures, say=lambda line: None)
    else:
        assert sizing.idd_budget(figures, say=lambda line: None) == idd


def write_targets(tmp_path, change):
    text = sizing.TARGETS.read_text()
    text = change(text)
    path = tmp_path / "targets.toml"
    path.write_text(text)
    return path


def run_leaves_file_alone(tmp_path, targets, match, **options):
    """A sizing refused with `match` leaves the parameter file as it was; options go to
    sizing.run (bias=True, bias_points=...)."""
    out = tmp_path / "ofcc.param"
    shutil.copy(params.PARAM_FILE, out)
    before = out.read_bytes()
    with pytest.raises(sizing.SizingError, match=match):
        sizing.run(targets, out, say=lambda line: None, points=[("tt", 27.0, 1.2)], **options)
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


def refused_before_long_work(monkeypatch, targets, out, match, **options):
    """A sizing refused with `match` before a table is read or ngspice runs, with the
    parameter file `out` (if there is one) left byte for byte as it was."""
    def long_work(*args, **kwargs):
        raise AssertionError("long work started before the refusal")
    monkeypatch.setattr(tables, "load", long_work)
    monkeypatch.setattr(predict, "Kit", long_work)
    monkeypatch.setattr(subprocess, "run", long_work)
    before = out.read_bytes() if out.is_file() else None
    with pytest.raises(sizing.SizingError, match=match):
        sizing.run(targets, out, say=lambda line: None, points=[("tt", 27.0, 1.2)], **options)
    assert (out.read_bytes() if out.is_file() else None) == before


@pytest.mark.parametrize("old, new, says", [
    ("tail = 8 ", "tail = 8\ntial = 8 ", "unknown key tial in section [currents] (the nearest known key is tail)"),
    ("vsb = 0.2\n", "vsb = 0.2\nvbs = 0.2\n",
     "unknown key vbs in section [roles.cascode] (the nearest known key is vsb)"),
    ("gain = 5 ", "gain = 5\ngian = 5 ", "unknown key gian in section [ia] (the nearest known key is gain)"),
    ("[bench]", "[benches]\nrf_kohm = 1\n[bench]", "unknown section [benches] (the nearest known section is [bench])"),
    ("[roles.pair]", "[roles.pairs]\ngm_id = 21.3\n[roles.pair]",
     r"unknown section [roles.pairs] (the nearest known section is [roles.pair])"),
])
def test_unknown_target_is_refused_with_its_nearest_known_name(tmp_path, monkeypatch, old, new, says):
    # the found case: tial = 8 under [currents], which the sizing read as nothing
    assert sizing.TARGETS.read_text().count(old) == 1
    targets = write_targets(tmp_path, lambda t: t.replace(old, new))
    out = tmp_path / "ofcc.param"
    shutil.copy(params.PARAM_FILE, out)
    refused_before_long_work(monkeypatch, targets, out, re.escape(f"{targets}: {says}"), bias=True, amplifier=True)


def with_unit_current(path, old, new):
    """The parameter file at `path` with its unit-current record rewritten."""
    line = f"* The rppd's length l_rb is sized for bias.unit_current_ua = {old} uA.\n"
    text = path.read_text()
    assert text.count(line) == 1
    path.write_text(text.replace(line, line.replace(old, new) if new else ""))


@pytest.mark.parametrize("targets_ua, file_ua", [("1.1001", "1.1"), ("1.1", "1.1001"), ("1.0999", "1.1")])
def test_a_changed_unit_current_without_bias_is_refused(tmp_path, monkeypatch, targets_ua, file_ua):
    # the carried rppd was sized for the recorded current; any other is refused, as the
    # compare is exact
    targets = write_targets(tmp_path, lambda t: t.replace("unit_current_ua = 1.1\n",
                                                          f"unit_current_ua = {targets_ua}\n"))
    out = tmp_path / "ofcc.param"
    shutil.copy(params.PARAM_FILE, out)
    with_unit_current(out, "1.1", file_ua)
    refused_before_long_work(monkeypatch, targets, out, re.escape(
        f"bias.unit_current_ua = {targets_ua}, but l_rb in {out} is sized for {file_ua} uA: the bias must be "
        "resized with `canvey size --bias`"))


def test_a_parameter_file_without_the_unit_current_is_refused(tmp_path, monkeypatch):
    out = tmp_path / "ofcc.param"
    shutil.copy(params.PARAM_FILE, out)
    with_unit_current(out, "1.1", None)
    refused_before_long_work(monkeypatch, sizing.TARGETS, out,
                             "does not say which unit current it was sized for: run canvey size --bias")


def test_the_unit_current_it_was_sized_for_is_accepted(tmp_path):
    # the same number in another spelling, and the record carried into the new file
    targets = write_targets(tmp_path, lambda t: t.replace("unit_current_ua = 1.1\n", "unit_current_ua = 1.10\n"))
    out = tmp_path / "ofcc.param"
    shutil.copy(params.PARAM_FILE, out)
    sizing.run(targets, out, say=lambda line: None, points=[("tt", 27.0, 1.2)])
    assert params.read(out) == params.read(params.PARAM_FILE)
    assert "* The rppd's length l_rb is sized for bias.unit_current_ua = 1.1 uA.\n" in out.read_text()


def test_a_folder_that_cannot_be_written_is_refused_first(tmp_path, monkeypatch):
    folder = tmp_path / "design"
    folder.mkdir()
    out = folder / "ofcc.param"
    shutil.copy(params.PARAM_FILE, out)
    folder.chmod(0o555)
    try:
        (folder / "probe").touch()
    except PermissionError:
        pass
    else:
        # root writes past the mode: a folder that is a file stops it instead
        (folder / "probe").unlink()
        folder.chmod(0o755)
        out = tmp_path / "a-file" / "ofcc.param"
        out.parent.write_text("not a folder\n")
    try:
        refused_before_long_work(monkeypatch, sizing.TARGETS, out,
                                 f"cannot write the parameter file {re.escape(str(out))}: ", bias=True, amplifier=True)
    finally:
        folder.chmod(0o755)
    assert sorted(path.name for path in folder.iterdir()) == ["ofcc.param"]


@pytest.mark.parametrize("kind", ["folder", "file"])
def test_an_output_that_is_no_file_or_cannot_be_written_is_refused_first(tmp_path, monkeypatch, kind):
    out = tmp_path / "ofcc.param"
    if kind == "folder":
        out.mkdir()
        says = "it is a folder"
    else:
        shutil.copy(params.PARAM_FILE, out)
        out.chmod(0o444)
        try:
            out.open("r+b").close()
        except PermissionError:
            says = "Permission denied"
        else:
            # root writes past the mode: the file under a path that is a file instead
            out.chmod(0o644)
            out = out / "ofcc.param"
            says = "Not a directory"
    refused_before_long_work(monkeypatch, sizing.TARGETS, out, f"cannot write the parameter file .*{says}",
                             bias=True, amplifier=True)


def test_cascode_out_of_saturation_at_the_low_supply_is_refused_by_name(tmp_path):
    # Mirrors asked to keep 0.3 V under their cascodes push vcn up, and the
    # self-biased cascode over the fold mirror out of saturation at 1.08 V.
    targets = write_targets(tmp_path, lambda t: t.replace("mirror_vds_n = 0.23", "mirror_vds_n = 0.3"))
    run_leaves_file_alone(tmp_path, targets, r"refused: out of saturation at 1.08 V, tt, 27 C: .*x1\.xbx\.xmnc1")


def test_sizing_with_the_committed_options_gives_the_committed_parameter_file(tmp_path, capsys):
    # the options the committed file names, all 45 points and 15 bias points; only the
    # line that names the command differs, by the --out option
    committed = params.PARAM_FILE.read_text().splitlines()
    command = re.fullmatch(r"\* Generated by `canvey (size[^`]*)` .*", committed[1])
    assert command, committed[1]
    options = shlex.split(command[1])
    out = tmp_path / "ofcc.param"
    assert cli.main(options + ["--out", str(out)]) == 0
    said = capsys.readouterr().out.splitlines()
    written = out.read_text().splitlines()
    assert len(written) == len(committed)
    assert written[1] == committed[1].replace(f"`canvey {command[1]}`",
                                              f"`canvey {command[1]} --out {shlex.quote(str(out))}`")
    assert written[:1] + written[2:] == committed[:1] + committed[2:]
    assert any(line.startswith("size: idd_ua binds at ff_rlo 125 C 1.32 V") for line in said)
    assert any(line.startswith("size --bias: rppd 2 bars of 0.5 x") for line in said)
    assert any(re.match(r"size: Cz one gate of 20 x 20 um 0\.9\d+ pF at 0 V .*, 20 gates 1[89]\.\d+ pF$", line)
               for line in said)
    assert any(line.startswith("size: idd at tt, 27 C, 1.2 V: predicted ") for line in said)


def test_sizing_without_bias_carries_the_rppd_over(tmp_path):
    out = tmp_path / "ofcc.param"
    shutil.copy(params.PARAM_FILE, out)
    sizing.run(sizing.TARGETS, out, say=lambda line: None, points=[("tt", 27.0, 1.2)])
    assert params.read(out) == params.read(params.PARAM_FILE)
    assert "l_rb is carried over" in out.read_text()


def test_sizing_without_bias_and_without_a_file_to_carry_from_stops(tmp_path):
    out = tmp_path / "ofcc.param"
    with pytest.raises(sizing.SizingError, match="l_rb is carried over, but no parameter file"):
        sizing.run(sizing.TARGETS, out, say=lambda line: None, points=[("tt", 27.0, 1.2)])
    assert not out.exists()


# the bias, canvey size --bias

def test_predicted_iref_against_the_equation_as_a_hand_calculation(tt):
    # I = 2 / (uCox (W/L) R^2) (1 - 1/sqrt K)^2 (doc/bias.md, `canvey size --bias`), as a hand
    # calculation at tt, 27 C, 1.2 V, with uCox (W/L) of MB1 taken as a square-law device's gm^2 / (2 ID)
    # at its predicted point (79.4 uA/V^2) and R of the two drawn bars of 0.5 x 69.34 um:
    # 2 (260 x 69.34 / 0.512 + 2 x 35 / 0.5) = 2 (35212 + 140) = 70703 ohm.
    # The tables' Iref is 1.10 uA and the equation 1.26 uA: a factor of 2 in R^2, K or
    # uCox, or one bar counted, cannot pass 20 %.
    p = params.read()
    r = rppd_hand(p)
    assert tt["r_bias"] == pytest.approx(r, rel=1e-3)

    mb1 = tt["devices"]["x2.xmb1"]
    beta = mb1["gm"] ** 2 / (2 * mb1["id"])
    hand = 2 / (beta * r ** 2) * (1 - 1 / math.sqrt(p["k_b"])) ** 2
    assert mb1["id"] == pytest.approx(hand, rel=0.20)
    kit = predict.Kit("tt", 27.0)
    core = bias.core(kit, p, 1.2, tt["r_bias"])
    assert bias.equation_current(kit, p, core, tt["r_bias"]) == pytest.approx(hand, rel=0.01)


def test_rppd_of_two_bars_against_one_of_twice_the_length():
    # two bars in series (RB1, RB2) are one bar of twice the length but for one more
    # pair of ends: within 1 %, while a factor of 2 (one bar counted) is far off
    two = predict.rppd_ohms("typ", 27.0, 0.5e-6, 69.34e-6)
    one = predict.rppd_ohms("typ", 27.0, 0.5e-6, 138.68e-6, bars=1)
    assert two == pytest.approx(one, rel=0.01)


@pytest.mark.parametrize("old, new, says", [
    ("k_b = 4 ", "k_b = 1 ", "bias.k_b = 1: the multiplier's ratio K must be a whole number above 1"),
    ("unit_current_ua = 1.1", "unit_current_ua = 0.005",
     r"bias.unit_current_ua = 0.005: the rppd's bars would be .* um long"),
    ("w_inj_um = 0.15\n", "", "bias: missing key w_inj_um"),
    ("w_st_um = 0.5", "w_st_um = 0.1", "bias.w_st_um = 0.1: under the kit's 0.15 um"),
])
def test_bad_bias_targets_stop_with_their_name(tmp_path, old, new, says):
    assert old in sizing.TARGETS.read_text()
    targets = write_targets(tmp_path, lambda t: t.replace(old, new))
    run_leaves_file_alone(tmp_path, targets, says, bias=True, bias_points=[("tt", 27.0)])


def test_a_start_up_too_strong_is_refused_by_name(tmp_path):
    # MS3 20 um wide and 0.13 um long: its current at the operating point is
    # predicted over 1 % of Iref (at ff_rhi, -40 C, where vcp - vcn is largest)
    targets = write_targets(tmp_path, lambda t: t.replace("w_st_um = 0.5", "w_st_um = 20")
                            .replace("l_st_um = 4", "l_st_um = 0.13"))
    run_leaves_file_alone(tmp_path, targets, r"refused: the start-up branch carries .* % of Iref at ff_rhi -40 C",
                          bias=True, bias_points=[("ff_rhi", -40.0)])


class FakeKit:
    def __init__(self, corner, temp, folder=None):
        self.corner, self.temp = corner, temp


def fake_bias(monkeypatch, table):
    """bias.check on made-up figures: table[(corner, temp)] = (iref at 1.08, 1.2, 1.32 V,
    start-up fraction); IBM equal to Iref."""
    monkeypatch.setattr(predict, "Kit", FakeKit)
    monkeypatch.setattr(predict, "rppd_ohms", lambda res, temp, w, l: 1e5)
    monkeypatch.setattr(bias, "equation_current", lambda kit, p, core, r: 1e-6)

    def at_supply(kit, p, vdd, r):
        lo, mid, hi, fraction = table[(kit.corner, kit.temp)]
        i = {1.08: lo, 1.2: mid, 1.32: hi}[vdd]
        return {"iref": i, "ibm": i, "startup": fraction * i, "core": {}}
    monkeypatch.setattr(bias, "at_supply", at_supply)


@pytest.mark.parametrize("points", [[("tt", 27.0), ("ss_rhi", -40.0)], [("ss_rhi", -40.0), ("tt", 27.0)]])
def test_bias_prediction_picks_the_worst_in_both_orders(monkeypatch, points):
    # tt: Iref 1.0 uA at 1.2 V, a move of 2.0 %, start-up 0.1 %;
    # ss_rhi: Iref 0.91 uA, a move of 1.1 %, start-up 0.2 %
    fake_bias(monkeypatch, {("tt", 27.0): (0.98e-6, 1e-6, 1.01e-6, 0.001),
                            ("ss", -40.0): (0.9e-6, 0.91e-6, 0.92e-6, 0.002)})
    got = bias.check({"w_rb": 0.5e-6, "l_rb": 69e-6, "k_b": 4}, say=lambda line: None, points=points)
    assert got["move_pct"] == (pytest.approx(2.0), "tt 27 C")
    assert got["startup_pct"] == (pytest.approx(0.2), "ss_rhi -40 C")
    assert got["iref_min"] == (pytest.approx(0.91e-6), "ss_rhi -40 C")
    assert got["iref_max"] == (pytest.approx(1e-6), "tt 27 C")


@pytest.mark.parametrize("lo, fraction, says", [
    (0.97499e-6, 0.001, "the move over 1.08..1.32 V is 2.501 %"), (0.97501e-6, 0.001, None),
    (1e-6, 0.01001, "the start-up branch carries 1.0010 % of Iref"), (1e-6, 0.00999, None),
])
def test_bias_prediction_limits(monkeypatch, lo, fraction, says):
    # just past and just inside the 2.5 % move and the 1 % start-up current
    fake_bias(monkeypatch, {("tt", 27.0): (lo, 1e-6, 1e-6, fraction)})
    predict_it = lambda: bias.check({"w_rb": 0.5e-6, "l_rb": 69e-6, "k_b": 4}, say=lambda line: None,
                                    points=[("tt", 27.0)])
    if says:
        with pytest.raises(bias.BiasError, match=says):
            predict_it()
    else:
        predict_it()


def bias_bench_op(folder, mos, res, temp, vdd):
    """An ngspice op of the bias bench (benches/bias.sch as make netlist writes it: its
    first line, the .param lines of design/ofcc.param, the rest) at one point; returns the
    current into IBM (held at 0.6 V) and MS3's drain current, in A."""
    from bench_netlist import env, netlist, param_lines
    first, rest = netlist(folder, "bias").read_text().split("\n", 1)
    deck = first + "\n" + param_lines() + rest
    start, end = deck.index(".control"), deck.index(".endc") + len(".endc")
    deck = (deck[:start] + f".control\nset num_threads=1\nalterparam vdd={vdd}\nreset\nalter vdd {vdd}\nop\n"
            "echo \"ms3 = $&@n.xdut.x2.xms3.nsg13_lv_pmos[ids]\"\necho \"ibm = $&i(vibm)\"\nquit\n.endc" + deck[end:])
    for old, new in ((".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib mos_{mos}\n.temp {temp:g}"),
                     (".lib cornerRES.lib res_typ", f".lib cornerRES.lib res_{res}")):
        assert old in deck
        deck = deck.replace(old, new)
    (folder / "op.spice").write_text(deck)
    shutil.copy(Path(env()["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    run = subprocess.run(["ngspice", "-b", "op.spice"], capture_output=True, text=True, cwd=folder, env=env())
    found = dict(re.findall(r"^(ms3|ibm) = (\S+)", run.stdout, re.M))
    assert run.returncode == 0 and set(found) == {"ms3", "ibm"}, run.stdout + run.stderr
    return -float(found["ibm"]), abs(float(found["ms3"]))


def test_predicted_ibm_current_against_an_ngspice_op(tmp_path):
    # the IBM copy at 0.6 V, tt, 27 C, 1.2 V: 1.04 uA predicted, 1.05 uA in ngspice
    # (schematic); a factor of 2, or Iref's MB1 in its place, is outside 5 %
    ibm, _ = bias_bench_op(tmp_path, "tt", "typ", 27.0, 1.2)
    p = params.read()
    kit = predict.Kit("tt", 27.0)
    got = bias.at_supply(kit, p, 1.2, predict.rppd_ohms("typ", 27.0, p["w_rb"], p["l_rb"]))
    assert got["ibm"] == pytest.approx(ibm, rel=0.05)


@pytest.mark.xfail(reason="listed miss: the tables predict MS3's current at the operating point 3.6 times low "
                          "at ff_rhi, -40 C, 1.32 V: 0.095 % of Iref against 0.34 % (2.2 nA) in an ngspice op "
                          "of the bias bench; at the simulated terminal voltages the table gives 1.25 nA "
                          "(subthreshold at VSB 0.54 V), and vcp - vcn is predicted 14 mV low",
                   strict=True, raises=AssertionError)
def test_start_up_current_against_an_ngspice_op(tmp_path):
    ibm, ms3 = bias_bench_op(tmp_path, "ff", "wcs", -40.0, 1.32)
    p = params.read()
    kit = predict.Kit("ff", -40.0)
    core = bias.core(kit, p, 1.32, predict.rppd_ohms("wcs", -40.0, p["w_rb"], p["l_rb"]))
    assert core["i_ms3"] / core["i1"] == pytest.approx(ms3 / ibm, rel=0.5)


def test_rppd_length_that_misses_the_current_is_refused(tmp_path, monkeypatch):
    # an rppd whose R grows as L^1.5: the straight line through 10 and 100 um asks for a
    # length that gives some 58 kOhm instead of 70.7, and the third op catches it
    monkeypatch.setattr(predict, "rppd_ohms", lambda res, temp, w, l, bars=2: 1.22e11 * l ** 1.5)
    run_leaves_file_alone(tmp_path, sizing.TARGETS, r"bias: the rppd's bars of .* um give .* kOhm and Iref .* uA, "
                                                    r"not 1.1 uA within 2 %", bias=True, bias_points=[("tt", 27.0)])


# the Zt node's capacitor

def test_cz_gate_against_a_transient_ramp_and_a_dc_sweep(tmp_path):
    # one gate of 20 x 20 um at 0 V, tt, 27 C: 0.932 pF and 14.8 pS from the ac run of
    # benches/cz_cv.sp. A 20 mV ramp over 1 us across the same bias draws C dV/dt (18.6 nA),
    # and the dc gate current at -50 and +50 mV gives the conductance (15.1 pS; nearer 0 V the
    # currents are too small for ngspice's resolution); the runs must agree within 5 and 10 %,
    # where a factor of 2 or a gate counted m_cz times is far off.
    from bench_netlist import env
    p = params.read()
    gate = predict.cz_gate("tt", 27.0, p["w_cz"], p["l_cz"])
    deck = (f"* one gate of Cz, ramp and dc\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n"
            f"Vx x 0 0.6\nVg zt 0 pwl(0 0.59 1u 0.59 2u 0.61 3u 0.61)\n"
            f"XCz x zt x x sg13_lv_pmos w={p['w_cz'] * 1e6:g}u l={p['l_cz'] * 1e6:g}u ng=1 m=1\n"
            ".control\nset num_threads=1\ntran 2n 3u\nmeas tran ramp avg i(vg) from=1.25u to=1.75u\n"
            "dc vg 0.55 0.65 0.1\nlet g = (i(vg)[0] - i(vg)[1]) / 0.1\necho \"g = $&g\"\nquit\n.endc\n.end\n")
    (tmp_path / "ramp.sp").write_text(deck)
    shutil.copy(Path(env()["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    run = subprocess.run(["ngspice", "-b", "ramp.sp"], capture_output=True, text=True, cwd=tmp_path, env=env())
    found = dict(re.findall(r"^(ramp|g)\s+=\s+(\S+)", run.stdout, re.M))
    assert run.returncode == 0 and set(found) == {"ramp", "g"}, run.stdout + run.stderr
    assert -float(found["ramp"]) / (0.02 / 1e-6) == pytest.approx(gate["c"], rel=0.05)
    assert float(found["g"]) == pytest.approx(gate["g"], rel=0.10)
    assert 0.85e-12 < gate["c"] < 1.05e-12


@pytest.mark.parametrize("case, says", [
    ("corner", "the C-V run of Cz .* gave no capacitance"),
    ("missing", "no deck .* for Cz"),
    ("garbled", r"0 lines start with '\.param w_cz'"),
])
def test_cz_run_that_cannot_give_a_capacitance_fails(tmp_path, case, says):
    deck = tmp_path / "cz_cv.sp"
    text = predict.CZ_DECK.read_text()
    if case == "garbled":
        text = text.replace(".param w_cz", ".param wcz")
    if case != "missing":
        deck.write_text(text)
    corner = "nokit" if case == "corner" else "tt"
    with pytest.raises(predict.PredictError, match=says):
        predict.cz_gate(corner, 27.0, 20e-6, 20e-6, deck=deck)
