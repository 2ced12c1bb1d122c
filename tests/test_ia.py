import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bench_netlist import ROOT, cell_netlist, env, netlist, param_lines
from canvey import cell, ia, params, predict_check, sizing
from test_predict_sizing import run_leaves_file_alone, write_targets

SAMPLES = 40
# each part of a nominal term must lie within this factor of ngspice's, with its sign.
NOMINAL_FACTOR = 1.5
# a sigma from some 30 samples is good to 13 % (one sigma). 1.3 leaves two of those and
# refuses a prediction off by a factor of 2 either way, as long as it lies within 1.54
# of ngspice; the pair's term, 1.55 today, is a listed miss.
RANDOM_FACTOR = 1.3


def within(predicted: complex, measured: complex, factor: float):
    """Both parts of the same sign and within factor, or within a tenth of |measured| where smaller."""
    floor = abs(measured) / 10
    for name, p, m in (("real", predicted.real, measured.real), ("imaginary", predicted.imag, measured.imag)):
        if abs(m) < floor:
            assert abs(p - m) < floor, f"{name} part {p:.3g} against {m:.3g}"
        else:
            assert p * m > 0 and 1 / factor <= p / m <= factor, f"{name} part {p:.3g} against {m:.3g}"


def spice(folder: Path, deck: str, text: str) -> str:
    # a failed run fails the test outright, so that a strict xfail cannot take it for its miss
    (folder / deck).write_text(text)
    shutil.copy(Path(env()["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder, env=env())
    if run.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def complex_figures(text: str) -> dict:
    return {k: complex(float(a), float(b)) for k, a, b in re.findall(r"^(\w+) = (\S+),\s*(\S+)\s*$", text, re.M)}


@pytest.fixture(scope="module")
def prediction():
    return cell.predict_ia("tt", 27.0, 1.08)


# targets

@pytest.mark.parametrize("old, new, says", [
    ("r2_min_kohm = 1 ", "r2_min_kohm = 0.999 ", r"ia.r2_min_kohm = 0.999: R2 is chosen from 1 kOhm up"),
    ("r2_max_kohm = 2", "r2_max_kohm = 2.001", r"ia.r2_max_kohm = 2.001: R2 is chosen up to 2 kOhm"),
    ("gain = 5 ", "gain = 5.001 ", r"ia.gain = 5.001: Ad = R1 R3 / R2 = 1 x 5.001 = 5.001 kOhm, not ia.ad_kohm = 5"),
    ("gain = 5 ", "gain = 4.999 ", r"ia.gain = 4.999: Ad = R1 R3 / R2"),
    ("w_rf_um = 4\n", "", r"missing key ia.w_rf_um"),
    ("gain = 5 ", 'gain = "five" ', r"ia.gain = 'five' is not a number"),
    ("[ia]", "[amplifier]", r"missing section \[ia\]"),
    ("dr1_share = 4.5e-4", "dr1_share = 0.01", r"ia.dr1_share = 0.01: a share of the common-mode error must be under"),
])
def test_amplifier_targets_past_a_limit_are_refused_by_name(tmp_path, old, new, says):
    assert old in sizing.TARGETS.read_text()
    targets = write_targets(tmp_path, lambda t: t.replace(old, new))
    run_leaves_file_alone(tmp_path, targets, says, amplifier=True)


def test_sizing_without_ia_and_a_file_without_the_resistors_stops(tmp_path):
    out = tmp_path / "ofcc.param"
    out.write_text("".join(line + "\n" for line in params.PARAM_FILE.read_text().splitlines()
                           if not re.match(r"\.param \w*ia_", line)))
    before = out.read_bytes()
    with pytest.raises(sizing.SizingError, match=r"the amplifier's resistors are carried over, but .* has no "
                                                 r"ia_r1, .*: run canvey size --ia"):
        sizing.run(sizing.TARGETS, out, say=lambda line: None, points=[("tt", 27.0, 1.2)])
    assert out.read_bytes() == before


def test_r2_range_at_its_limits_is_taken():
    raw = {"ia": {"r1_kohm": 1, "gain": 5, "ad_kohm": 5, "r2_min_kohm": 1, "r2_max_kohm": 2, "dr1_share": 4.5e-4,
                  "w_r2_um": 4, "w_r3_um": 4, "w_rf_um": 0.5}}
    t = ia.read_targets(raw)
    assert (t["r2_min_kohm"], t["r2_max_kohm"], t["w_rf_um"]) == (1, 2, 0.5)
    raw["ia"]["w_rf_um"] = 0.49
    with pytest.raises(ia.IaError, match="ia.w_rf_um = 0.49: under the kit's 0.5 um"):
        ia.read_targets(raw)


@pytest.mark.parametrize("per_ohm, r2, says", [
    ({"ycm": 1e-8, "gout": 2e-8}, 2000, "up to the greatest"),       # within budget at 2 kOhm
    ({"ycm": 6.9e-8, "gout": 2e-8}, 1440, "the largest R2"),          # ycm binds
    ({"ycm": 2e-8, "gout": 6.9e-8}, 1440, "the largest R2"),          # gout binds
    ({"ycm": 4.6e-7, "gout": 3e-7}, 1000, "the least R2"),            # today's cell
])
def test_r2_is_the_largest_that_holds_the_budget(per_ohm, r2, says):
    t = {"r2_min_kohm": 1, "r2_max_kohm": 2}
    got, why = ia.choose_r2(per_ohm, t)
    assert got == r2 and says in why


def test_r1_that_misses_its_share_is_refused(monkeypatch):
    # the second measurement (at the size chosen) comes out 10 % over the first's scaling
    sigmas = iter([2e-4, 1.16e-4])
    monkeypatch.setattr(ia, "rppd_sigma", lambda w, l: {"sigma": next(sigmas), "count": 2000, "seed": 7})
    monkeypatch.setattr(ia, "rppd_length", lambda ohms, w: (w * 3.85, ohms))
    t = {"r1_kohm": 1, "dr1_share": 4.5e-4}
    with pytest.raises(ia.IaError, match=r"refused: R1 of .* gives 3 sigma of dR1/R1 = 0.000492, over ia.dr1_share"):
        ia.size_r1(t, say=lambda line: None)


def test_amplifier_sizing_gives_the_committed_resistors(tmp_path):
    # one point of the 45 for time; `canvey size --bias --ia` wrote the committed file
    out = tmp_path / "ofcc.param"
    shutil.copy(params.PARAM_FILE, out)
    said = []
    sizing.run(sizing.TARGETS, out, say=said.append, points=[("tt", 27.0, 1.08)], amplifier=True)
    committed = params.read(params.PARAM_FILE)
    assert {n: params.read(out)[n] for n in ia.NAMES} == {n: committed[n] for n in ia.NAMES}
    assert any(line.startswith("size --ia: R2 = ") for line in said)
    w, l = committed["w_ia_r1"], committed["l_ia_r1"]
    assert 15000e-12 < w * l < 30000e-12


# arithmetic

def test_cmrr_and_ad_arithmetic_against_a_hand_calculation():
    # nominal 1e-4 + 2e-4j and -5e-5: 5e-5 + 2e-4j, |.| = 2.0616e-4 (73.72 dB); sigmas 3e-5
    # and 4e-5: 5e-5, so 2.0616e-4 + 1.5e-4 = 3.5616e-4 at 3 sigma (68.97 dB)
    got = ia.combine([1e-4 + 2e-4j, -5e-5], [3e-5, 4e-5])
    assert got["nominal"] == pytest.approx(5e-5 + 2e-4j)
    assert got["sigma"] == pytest.approx(5e-5)
    assert got["three_sigma"] == pytest.approx(3.5616e-4, rel=1e-4)
    assert got["cmrr_db"] == pytest.approx(73.716, abs=1e-3)
    assert got["cmrr_3sigma_db"] == pytest.approx(68.968, abs=1e-3)
    # Ad = R1 R3 / R2: 1 kOhm x 10 kOhm / 2 kOhm = 5 kOhm
    assert ia.ad({"ia_r1": 1e3, "ia_r2": 2e3, "ia_r3": 1e4}) == pytest.approx(5e3)


def test_cz_carries_no_common_mode_current(prediction):
    # Cz from the Zt node to X moves with both, so R2 Ycm_zt3 / k holds none of R2 omega Cz / k,
    # which at R2 = 1 kOhm, 1 kHz, k = 1/4 and 18.6 pF would be 4.7e-4 of j
    p = params.read()
    cz = prediction.terms["cz_farad"]
    with_cz = p["ia_r2"] * 2 * math.pi * 1e3 * cz / prediction.terms["k"]
    assert cz == pytest.approx(p["m_cz"] * 0.93e-12, rel=0.2)
    assert abs(prediction.nominal["ycm"].imag) < with_cz / 10
    assert prediction.terms["k"] == pytest.approx(0.25, rel=0.05)


# missing and garbled inputs

def test_a_parameter_file_without_the_amplifier_fails():
    p = params.read()
    del p["ia_r2"]
    with pytest.raises(ia.IaError, match="lacks ia_r2: run canvey size --ia"):
        cell.predict_ia(p=p, faults=False)


def test_a_garbled_amplifier_line_fails(tmp_path):
    bad = tmp_path / "ofcc.param"
    bad.write_text(params.PARAM_FILE.read_text().replace(".param ia_r2 = ", ".param ia_r2 = x"))
    with pytest.raises(params.ParamError, match="ia_r2 = 'x"):
        params.read(bad)


def test_a_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(ia.IaError, match="no mismatch file"):
        ia.mos_mismatch(tmp_path / "mismatch.lib")


@pytest.mark.parametrize("old, new, says", [
    (".param sg13g2_lv_nmos_factuo_mm = 1e-3\n", "", "no sg13g2_lv_nmos_factuo_mm"),
    ("sg13g2_lv_pmos_dw_mm = 1e-3", "sg13g2_lv_pmos_dw_mm = 4nn", "pmos_dw = '4nn' is not a number"),
])
def test_a_mismatch_file_short_of_a_value_or_garbled_fails(tmp_path, old, new, says):
    path = tmp_path / "mismatch.lib"
    text = "".join(f".param sg13g2_lv_{t}_{k}_mm = 1e-3\n" for t in ("nmos", "pmos")
                   for k in ("delvto", "factuo", "dw", "dl"))
    path.write_text(text)
    assert ia.mos_mismatch(path)["pmos"]["dw"] == pytest.approx(1e-3)
    path.write_text(text.replace(old, new))
    with pytest.raises(ia.IaError, match=says):
        ia.mos_mismatch(path)


def test_an_rppd_run_that_fails_is_not_a_sigma():
    with pytest.raises(ia.IaError, match="the rppd mismatch run"):
        ia.rppd_sigma(4e-6, 15e-6, count=10, res="nokit")


# nominal terms against ngspice

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The ia bench's nominal run of the schematic at tt, 27 C, 1.08 V, put together as make netlist does."""
    folder = tmp_path_factory.mktemp("ia_bench")
    first, rest = netlist(folder, "ia").read_text().split("\n", 1)
    out = spice(folder, "ia.spice", first + "\n" + param_lines() + rest)
    found = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)\s*$", out, re.M)}
    pairs = {k[:-3] for k in found if k.endswith("_re")}
    figures = {k: complex(found[k + "_re"], found[k + "_im"]) for k in pairs}
    figures.update({k: v for k, v in found.items() if not k.endswith(("_re", "_im"))})
    assert {"acm_ad", "t_beta3", "t_rest", "cmrr_db", "ad_kohm"} <= set(figures), out[-2000:]
    return figures


def test_one_minus_beta3_and_the_rest_against_the_bench(prediction, bench):
    # ngspice: 1 - beta3 -8.90e-5 + j3.95e-5 and the rest -1.30e-4 - j7.5e-6 (today's cell,
    # R2 = 1 kOhm); predicted -8.97e-5 + j3.68e-5 and -1.54e-4 - j6.6e-6
    n = prediction.nominal
    within(n["loop"] + n["pair_nominal"], bench["t_beta3"], NOMINAL_FACTOR)
    within(n["ycm"] + n["gout"], bench["t_rest"], NOMINAL_FACTOR)
    within(prediction.total["nominal"], bench["acm_ad"], NOMINAL_FACTOR)
    assert prediction.total["cmrr_db"] == pytest.approx(bench["cmrr_db"], abs=3.5)  # 3.5 dB is a factor of 1.5
    assert prediction.ad_model_ohm / 1e3 == pytest.approx(bench["ad_kohm"], rel=5e-3)


def core_insert(text: str, lines: list) -> str:
    """The cell netlist with `lines` placed in subcircuit ofcc_core."""
    start = re.search(r"^\.subckt ofcc_core\b.*$", text, re.M | re.I)
    end = re.compile(r"^\.ends\b.*$", re.M | re.I).search(text, start.end())
    return text[:end.start()] + "\n".join(lines) + "\n" + text[end.start():]


OFCC3 = """* {title}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include cell.spice
.param vdd=1.08
Vdd vdd 0 {{vdd}}
Vmid vmid 0 {{vdd/2}}
xo3 y x w zp zn 0 vdd 0 ofcc
Vzp zp vmid 0
Vzn zn vmid 0
{body}
.control
set num_threads=1
ac lin 1 1000 1000
{prints}
.endc
.end
"""


@pytest.fixture(scope="module")
def cell_text(tmp_path_factory):
    return cell_netlist(tmp_path_factory.mktemp("ia_cell")).read_text()


def test_loop_gain_and_the_pair_term_against_a_cut_deck(prediction, bench, cell_text, tmp_path):
    # T3 with MIN1's gate held at AC (predict-check's cut), R2 = 1 kOhm and RF3 as in the
    # amplifier: ngspice 4278 - j21357, 1/(1 + T3) 9.0e-6 + j4.5e-5; predicted 5284 - j22594,
    # 9.8e-6 + j4.2e-5. The pair's term is the bench's 1 - beta3 less that: -9.8e-5 - j5.5e-6
    # against -9.95e-5 - j5.1e-6.
    (tmp_path / "cell.spice").write_text(predict_check.t_netlist(cell_text))
    r2, rf = params.read()["ia_r2"], params.read()["rf"]
    out = spice(tmp_path, "t.sp", OFCC3.format(
        title="T3", body=f"Vy y vmid dc 0 ac 1\nR2 x vmid {r2:g}\nRF3 w x {rf:g}",
        prints="let t = v(x) / v(y)\nprint t"))
    t3 = complex_figures(out)["t"]
    within(prediction.nominal["loop"], 1 / (1 + t3), NOMINAL_FACTOR)
    within(prediction.nominal["pair_nominal"], bench["t_beta3"] - 1 / (1 + t3), NOMINAL_FACTOR)


def test_zt_node_and_output_conductances_under_common_mode(prediction, cell_text, tmp_path):
    # Y, X, W and the Zt node moved alike, as the common mode moves them in OFCC3, with the
    # output stages' gates held at AC by 1 F (DC free); X, W and the Zt node are driven through
    # 1 F each, and RF as a 1 GH inductor closes the W-X loop at DC only. Cz, from the Zt node
    # to X, then carries nothing, while a deck that moves X alone counts part of it (g_X3
    # 1.59e-7 S against 1.29e-7 S). ngspice: g_X3 and g_W3 1.29e-7 S, Ycm_zt3 3.22e-8 S, so
    # with R2 = 1 kOhm and k = 1/4, R2 (g_X3 + g_W3) = -2.59e-4 and R2 Ycm_zt3 / k = 1.29e-4;
    # predicted -3.06e-4 and 1.52e-4
    hold = [f"Chold{n} {net} 0 1" for n, net in enumerate(("gpx", "gnx", "gpw", "gnw"))]
    drive = ["Vcm cm 0 dc 0 ac 1"] + [line for n, net in enumerate(("X", "W", "zt"))
                                      for line in (f"Vp{n} cm c{n} 0", f"Cp{n} c{n} {net} 1")]
    p = params.read()
    k = p["m_zt"] / p["m_out"]
    (tmp_path / "cell.spice").write_text(core_insert(cell_text, hold + drive))
    out = spice(tmp_path, "cm.sp", OFCC3.format(
        title="common mode", body="Vy y vmid dc 0 ac 1\nLrf w x 1g",
        prints="\n".join(f"let i{n} = i(v.xo3.x1.vp{n})\nprint i{n}" for n in range(3))))
    found = complex_figures(out)
    assert {"i0", "i1", "i2"} <= set(found), out[-2000:]
    r2 = p["ia_r2"]
    within(prediction.nominal["ycm"], r2 * found["i2"] / k, NOMINAL_FACTOR)
    within(prediction.nominal["gout"], -r2 * (found["i0"] + found["i1"]), NOMINAL_FACTOR)


# random terms against mismatch samples

@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    """Each sample's figures from `signoff sim ... ia --schematic --samples SAMPLES`, the fixed draw."""
    for tool in ("make", "signoff", "xschem", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    made = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "netlist"],
                          capture_output=True, text=True, env=env())
    assert made.returncode == 0, made.stdout[-2000:] + made.stderr[-2000:]
    out = tmp_path_factory.mktemp("ia_samples")
    run = subprocess.run(["signoff", "sim", "signoff/ofcc.toml", "ia", "--schematic", "--samples", str(SAMPLES),
                          "-j", "2", "--out", str(out)], capture_output=True, text=True, env=env(), cwd=ROOT)
    logs = sorted(out.glob("spec/ia/*sample_*/run.log"))
    assert len(logs) == SAMPLES, run.stdout[-2000:] + run.stderr[-2000:]
    rows = []
    for log in logs:
        found = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)\s*$", log.read_text(), re.M)}
        assert {"t_dr1_re", "t_beta3_re", "t_zt_re", "t_zt_im", "t_rest_re", "t_rest_im"} <= set(found), log
        rows.append(found)
    return rows


def spread(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def measured_sigmas(prediction, samples):
    # a sample whose t_zt is over 10 times its predicted sigma has a follower out of its
    # small-signal point (4 of the 40 today, t_zt 3.5e-3 to 6.2e-3), which the prediction
    # does not cover; the rest hold each term.
    s = prediction.sigmas
    small = [r for r in samples if math.hypot(r["t_zt_re"], r["t_zt_im"]) < 10 * s["zt"]]
    assert len(small) >= SAMPLES // 2, f"only {len(small)} samples at their small-signal point"
    return {
        "dr1": spread([r["t_dr1_re"] for r in small]),
        "pair": spread([r["t_beta3_re"] for r in small]),
        "zt": math.sqrt(sum(r["t_zt_re"] ** 2 + r["t_zt_im"] ** 2 for r in small) / len(small)),
        "copies": math.hypot(spread([r["t_rest_re"] for r in small]), spread([r["t_rest_im"] for r in small])),
    }


@pytest.mark.parametrize("key", [
    "dr1", "copies", "pair",
    pytest.param("zt", marks=pytest.mark.xfail(
        reason="listed miss: |t_zt| (rms) is 5.88e-5 over 36 samples against 3.14e-5 predicted, and one "
               "sample at 2.87e-4 (9 times the predicted sigma, 4 times the next) makes most of it: the other "
               "35 give 3.46e-5. With Cz from the Zt node to X the predicted sigma halved, and the filter at 10 "
               "times it let that sample in",
        strict=True, raises=AssertionError)),
])
def test_random_term_against_mismatch_samples(prediction, samples, key):
    # today (36 samples): dR1/R1 1.44e-4 against 1.50e-4 predicted, the pair's term 6.92e-4
    # against 8.45e-4, t_rest 2.76e-4 against 2.73e-4 (the output-stage copies)
    value = measured_sigmas(prediction, samples)[key]
    predicted = prediction.sigmas[key]
    assert 1 / RANDOM_FACTOR <= predicted / value <= RANDOM_FACTOR, f"{key}: {predicted:.3g} predicted, {value:.3g}"


# half_w_input

def test_half_w_input_is_predicted_below_60_db(prediction):
    fault = prediction.faults["min1"]
    assert fault["total"]["cmrr_db"] < 60


@pytest.mark.xfail(reason="listed miss: with MIN2 at half W, OFCC3's offset (-34.9 mV over R2) asks W3 to sink "
                          "35 uA, past its class-AB range in the tables' model, so the prediction stops there",
                   strict=True, raises=AssertionError)
def test_half_w_input_with_min2_halved_is_predicted(prediction):
    fault = prediction.faults["min2"]
    assert "error" not in fault, fault.get("error")
    assert fault["total"]["cmrr_db"] < 60


@pytest.mark.xfail(reason="listed miss: with MIN1 at half W the cell model gives OFCC3's Acm/Ad as -4.8e-3 + j9.1e-4 "
                          "(46.2 dB) against -1.22e-2 + j9.3e-4 (38.3 dB) in a one-cell ngspice run: the pair's term "
                          "(-2.9e-3 against -7.6e-3) and R2 g_W3 at 35 uA are both some 2.5 times low",
                   strict=True, raises=AssertionError)
def test_half_w_input_against_a_one_cell_deck(prediction, cell_text, tmp_path):
    # OFCC3 under common mode, R2's far end driven with Y (W1 and W2 alike), MIN1 of both
    # buffers at half W (ofcc_buf is shared, as in the fault)
    text, count = re.subn(r"^(XMin1 .*) w=\{w_pair\}", r"\1 w={w_pair/2}", cell_text, flags=re.M)
    if count != 1:
        pytest.fail(f"{count} lines XMin1 with w={{w_pair}} in the cell's netlist, not one")
    (tmp_path / "cell.spice").write_text(text)
    p = params.read()
    out = spice(tmp_path, "f.sp", OFCC3.format(
        title="half_w_input", body=f"Vy y vmid dc 0 ac 1\nR2 x y {p['ia_r2']:g}\nRF3 w x {p['rf']:g}",
        prints=f"let e = -{p['ia_r2']:g} * i(vzp) / v(y)\nprint e"))
    measured = complex_figures(out).get("e")
    if measured is None:
        pytest.fail(f"the deck printed no e:\n{out[-2000:]}")
    within(prediction.faults["min1"]["terms"]["cell"], measured, NOMINAL_FACTOR)


# the X buffer's offset

def test_pair_share_of_the_offset_against_the_kit_mismatch_by_hand(prediction):
    # MIN1's threshold moves Vx - Vy one for one: sigma = delvto_mm / sqrt(W L m in um2)
    kit = Path(env()["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    delvto = float(re.search(r"^\s*\.param\s+sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)", kit.read_text(), re.M | re.I)[1])
    p = params.read()
    by_hand = delvto / math.sqrt(p["w_pair"] * p["l_pair"] * 1e12)
    shares = {name: (role, vth, beta) for role, name, vth, beta in prediction.offset["devices"]}
    role, vth, beta = shares["xmin1"]
    assert role == "pair" and vth == pytest.approx(by_hand, rel=0.05)
    # its current factor moves Vgs by sigma_beta ID / gm, some 0.1 of the threshold's share
    assert 0.02 < beta / vth < 0.3


def test_offset_sigma_and_offset_current_add_the_shares(prediction):
    offset = prediction.offset
    total = math.sqrt(sum(vth ** 2 + beta ** 2 for _, _, vth, beta in offset["devices"]))
    assert offset["sigma"] == pytest.approx(total, rel=1e-9)
    assert offset["ios_sigma"] == pytest.approx(math.sqrt(3) * offset["sigma"] / params.read()["ia_r2"], rel=1e-9)
    roles = {role for role, *_ in offset["devices"]}
    assert {"pair", "tops", "folded mirror", "cascodes"} <= roles


def test_offset_sigma_against_forty_app_samples(prediction, tmp_path):
    # bench app's vos_mv under signoff's fixed-seed mismatch, on the schematic
    run = subprocess.run(["signoff", "sim", "-j", "2", "signoff/ofcc.toml", "app", "--schematic", "--samples",
                          str(SAMPLES), "--corner", "tt", "--at", "vdd=1.08", "--at", "temp=27", "--out",
                          str(tmp_path / "app")], cwd=ROOT, env=env(), capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    logs = sorted((tmp_path / "app" / "spec" / "app").glob("*_sample_*/run.log"))
    assert len(logs) == SAMPLES
    values = []
    for log in logs:
        found = re.search(r"^vos_mv = (\S+)$", log.read_text(), re.M)
        assert found, log
        values.append(float(found[1]))
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1)) * 1e-3
    assert 1 / 1.2 <= prediction.offset["sigma"] / sigma <= 1.2, (prediction.offset["sigma"], sigma)
