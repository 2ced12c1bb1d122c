import pytest

from canvey import ia_runs


IDLE = {"iop1_ua": 4.0, "ion1_ua": 3.8, "iop2_ua": 4.0, "ion2_ua": 3.8, "iop3_ua": 4.2, "ion3_ua": 3.9,
        "gain_w1": 0.9895, "gain_w2": 0.9900, "gain_w3": 1.0001}


def log_text(cmrr=60.0, terms=None, drop=None, extra="", stage=None, ios=0.5, settle=0.04):
    terms = terms or {}
    lines = ["Note: ngspice chatter", f"cmrr_db = {cmrr}", "ad_kohm = 4.99", "ad_err_pct = 0.2",
             "acm_ad_re = 1e-4", "acm_ad_im = 9e-4"]
    for term in ia_runs.TERMS:
        real, imaginary = terms.get(term, (1e-5, -1e-5))
        lines += [f"{term}_re = {real}", f"{term}_im = {imaginary}"]
    lines += [f"ios_ua = {ios}", "ix1_ua = 0.3", "ix2_ua = -0.2", "vos_x1_mv = 0.4", "vos_x2_mv = -0.3", "vos_x3_mv = 0.2",
              "vos_w1_mv = 0.1", "vos_w2_mv = 0.15", "vos_w3_mv = -0.05"]
    lines += [f"{name} = {value}" for name, value in {**IDLE, **(stage or {})}.items()]
    lines += ["ad_peak_db = 1.5", f"settle_pct = {settle}"]
    lines = [line for line in lines if not (drop and line.startswith(drop + " "))]
    return "\n".join(lines) + "\n" + extra


def write(folder, name, text):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


@pytest.mark.parametrize("first, second, worst", [(55.0, 61.0, "s1"), (61.0, 55.0, "s2")])
def test_worst_is_the_least_cmrr_in_both_orders(tmp_path, first, second, worst):
    write(tmp_path, "s1", log_text(first))
    write(tmp_path, "s2", log_text(second))
    runs = ia_runs.read(tmp_path)
    assert ia_runs.worst(runs) == worst
    lines = []
    assert ia_runs.report(runs, lines.append) == worst
    assert lines[-1].startswith(f"worst: {worst}, 55.00 dB") and "1 of 2 samples under 60 dB" in lines[-1]


@pytest.mark.parametrize("zt, rest, cause", [((3e-4, 0), (0, 2e-4), "t_zt"), ((2e-4, 0), (0, -3e-4), "t_rest")])
def test_cause_is_the_largest_term_in_both_orders(tmp_path, zt, rest, cause):
    write(tmp_path, "s1", log_text(58.0, {"t_zt": zt, "t_rest": rest}))
    runs = ia_runs.read(tmp_path)
    assert ia_runs.cause(runs["s1"]) == cause
    assert runs["s1"]["terms"]["t_zt"] == complex(*zt)


def test_sixty_db_just_inside_and_just_past(tmp_path):
    write(tmp_path, "s1", log_text(60.001))
    write(tmp_path, "s2", log_text(59.999))
    lines = []
    ia_runs.report(ia_runs.read(tmp_path), lines.append)
    assert "1 of 2 samples under 60 dB" in lines[-1]


@pytest.mark.parametrize("text, says", [
    (log_text(drop="t_beta3_im"), "lacks t_beta3_im"),
    (log_text(drop="cmrr_db"), "lacks cmrr_db"),
    (log_text().replace("ad_kohm = 4.99", "ad_kohm = 4,99"), "ad_kohm is not a number"),
    (log_text().replace("cmrr_db = 60.0", "cmrr_db = nan"), "cmrr_db = nan"),
    (log_text(extra="cmrr_db = 61\n"), "cmrr_db printed twice"),
    (log_text(drop="ios_ua"), "lacks ios_ua"),
    (log_text(drop="gain_w3"), "lacks gain_w3"),
    (log_text(drop="ix2_ua"), "lacks ix2_ua"),
    (log_text().replace("ion2_ua = 3.8", "ion2_ua = 3.8e"), "ion2_ua is not a number"),
    (log_text().replace("vos_x3_mv = 0.2", "vos_x3_mv = inf"), "vos_x3_mv = inf"),
    (log_text().replace("ios_ua = 0.5", "ios_ua: 0.5"), "lacks ios_ua"),
    (log_text().replace("iop1_ua = 4.0", "iop1_ua=4.0"), "lacks iop1_ua"),
])
def test_missing_garbled_or_unparsed_figure_fails(tmp_path, text, says):
    write(tmp_path, "s1", text)
    with pytest.raises(ia_runs.RunsError, match=says):
        ia_runs.read(tmp_path)


def test_no_runs_or_no_log_fails(tmp_path):
    with pytest.raises(ia_runs.RunsError, match="no sample runs"):
        ia_runs.read(tmp_path / "absent")
    (tmp_path / "s1").mkdir()
    with pytest.raises(ia_runs.RunsError, match="no run log"):
        ia_runs.read(tmp_path)


def test_histogram_is_written(tmp_path):
    write(tmp_path / "runs", "s1", log_text(55.0))
    write(tmp_path / "runs", "s2", log_text(61.0))
    path = tmp_path / "h.png"
    ia_runs.plot(ia_runs.read(tmp_path / "runs"), path, "test")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("names", [("s1", "s2", "s3"), ("s3", "s1", "s2")])
def test_a_sample_without_figures_is_listed_not_measured(tmp_path, names):
    write(tmp_path, names[0], log_text(58.0))
    write(tmp_path, names[1], "Note: Starting source stepping\nWarning: source stepping failed\n")
    write(tmp_path, names[2], log_text(61.0))
    runs = ia_runs.read(tmp_path)
    assert runs[names[1]] is None
    lines = []
    assert ia_runs.report(runs, lines.append) == names[0]
    assert "1 of 2 measured samples under 60 dB" in lines[-2]
    assert lines[-1].startswith(f"not measured: {names[1]} (1 of 3 samples printed no figure")


def test_no_sample_with_figures_fails(tmp_path):
    write(tmp_path, "s1", "Note: Transient op started\n")
    write(tmp_path, "s2", "")
    with pytest.raises(ia_runs.RunsError, match="no sample printed a figure"):
        ia_runs.read(tmp_path)


# the W stages against their idle point

def write_idle(folder, text=None, name="tt_vdd_1.08"):
    write(folder, name, log_text(70.8, ios=-0.2) if text is None else text)
    return ia_runs.read_idle(folder)


@pytest.mark.parametrize("name, idle", [(name, value) for name, value in IDLE.items()])
def test_off_idle_just_past_a_tenth_or_0_99(tmp_path, name, idle):
    share = ia_runs.CURRENT_SHARE if name.startswith("i") else ia_runs.GAIN_SHARE
    reference = write_idle(tmp_path / "idle")
    write(tmp_path / "runs", "s1", log_text(58.0, stage={name: share * idle * (1 - 1e-4)}))
    write(tmp_path / "runs", "s2", log_text(61.0, stage={name: share * idle * (1 + 1e-4)}))
    runs = ia_runs.read(tmp_path / "runs")
    cell, device = name[-4] if name.startswith("i") else name[-1], name[1:3]
    said = ia_runs.off_idle(runs["s1"], reference)
    assert len(said) == 1 and said[0].startswith(f"OFCC{cell} "), said
    assert ("W gain" if name.startswith("gain") else ia_runs.DEVICES[device]) in said[0]
    assert ia_runs.off_idle(runs["s2"], reference) == []


@pytest.mark.parametrize("names", [("s1", "s2"), ("s2", "s1")])
def test_samples_off_idle_are_named_with_their_cmrr_in_both_orders(tmp_path, names):
    reference = write_idle(tmp_path / "idle")
    write(tmp_path / "runs", names[0], log_text(41.5, stage={"ion3_ua": 0.2, "gain_w1": 0.086}, ios=-8.0))
    write(tmp_path / "runs", names[1], log_text(65.0, stage={"ion3_ua": 3.0}, ios=1.0))
    write(tmp_path / "runs", "s3", log_text(62.0, stage={"iop3_ua": 4.0}, ios=2.0))
    lines = []
    ia_runs.report(ia_runs.read(tmp_path / "runs"), lines.append, idle=reference)
    named = [line for line in lines if line.startswith("off the idle point")]
    assert named == [f"off the idle point: 1 of 3 samples: {names[0]} (41.50 dB)"], lines
    row = next(line for line in lines if line.startswith(names[0] + " ") and "OFCC" in line)
    assert "OFCC1 W gain 0.086 of 0.9895" in row and "OFCC3 Mon 0.2 of 3.9 uA" in row, row


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_t_rest_against_ios_by_hand_in_both_orders(tmp_path, order):
    # x = -2, 0, 1, 5 and y = 1e-4 + 2e-5 x plus 1, -1, 0 and -1 times 1e-6: mean x 1,
    # Sxx 26, Sxy = 2e-5 Sxx + (-3 + 1 + 0 - 4) 1e-6 = 5.14e-4, slope 1.976923e-5 per uA;
    # mean y 1.2e-4 - 0.25e-6, intercept 1.1975e-4 - 1.976923e-5 = 9.998077e-5
    points = [(-2.0, 0.6e-4 + 1e-6), (0.0, 1e-4 - 1e-6), (1.0, 1.2e-4), (5.0, 2e-4 - 1e-6)]
    for index in order:
        x, y = points[index]
        write(tmp_path, f"s{index}", log_text(61.0 + index, {"t_rest": (y, -2e-6)}, ios=x))
    line = ia_runs.fit(ia_runs.read(tmp_path))
    assert line["count"] == 4
    assert line["slope"] == pytest.approx(1.976923e-5, rel=1e-6)
    assert line["intercept"] == pytest.approx(9.998077e-5, rel=1e-6)
    assert 0.999 < line["r"] < 1


def test_fit_slope_takes_its_sign_from_the_samples(tmp_path):
    write(tmp_path, "s1", log_text(61.0, {"t_rest": (3e-4, 0)}, ios=-1.0))
    write(tmp_path, "s2", log_text(62.0, {"t_rest": (1e-4, 0)}, ios=1.0))
    assert ia_runs.fit(ia_runs.read(tmp_path))["slope"] == pytest.approx(-1e-4)


def test_no_fit_without_two_distinct_currents(tmp_path):
    write(tmp_path / "runs", "s1", log_text(61.0, ios=0.5))
    write(tmp_path / "runs", "s2", log_text(62.0, ios=0.5))
    runs = ia_runs.read(tmp_path / "runs")
    assert ia_runs.fit(runs) is None
    lines = []
    ia_runs.report(runs, lines.append, idle=write_idle(tmp_path / "idle"))
    assert "t_rest against ios_ua, all samples: no fit, fewer than two distinct ios_ua" in lines


@pytest.mark.parametrize("runs, says", [
    ({}, "0 runs"),
    ({"tt_vdd_1.08": log_text(), "tt_vdd_1.2": log_text()}, "2 runs"),
    ({"tt_vdd_1.08_sample_3": log_text()}, "a mismatch sample"),
    ({"tt_vdd_1.08": "Note: source stepping failed\n"}, "printed no figure"),
    ({"tt_vdd_1.08": log_text(drop="ion1_ua")}, "lacks ion1_ua"),
    ({"tt_vdd_1.08": log_text(stage={"ion1_ua": 0.0})}, "idle ion1_ua = 0.0"),
    ({"tt_vdd_1.08": log_text(drop="cmrr_db", settle=35.0)}, "the nominal run has not settled"),
])
def test_missing_or_wrong_idle_run_fails(tmp_path, runs, says):
    (tmp_path / "idle").mkdir()
    for name, text in runs.items():
        write(tmp_path / "idle", name, text)
    with pytest.raises(ia_runs.RunsError, match=says):
        ia_runs.read_idle(tmp_path / "idle")


# samples not settled after the small step

def test_settling_just_past_ten_percent_has_no_cmrr(tmp_path):
    write(tmp_path, "s1", log_text(58.0))
    write(tmp_path, "s2", log_text(drop="cmrr_db", settle=10.01))
    runs = ia_runs.read(tmp_path)
    assert runs["s2"]["cmrr_db"] is None and runs["s2"]["settling"]["settle_pct"] == 10.01
    assert list(ia_runs.measured(runs)) == ["s1"] and list(ia_runs.unsettled(runs)) == ["s2"]
    lines = []
    assert ia_runs.report(runs, lines.append) == "s1"
    assert any(line.startswith("s2 ") and " unsettled " in line for line in lines), lines
    assert "1 of 1 measured samples under 60 dB" in lines[-2], lines
    assert lines[-1].startswith("not settled: s2 (1 of 2 samples over 10 % of the step"), lines


@pytest.mark.parametrize("text, says", [
    (log_text(drop="cmrr_db", settle=9.99), "lacks cmrr_db"),
    (log_text(settle=10.01), "cmrr_db printed though settle_pct = 10.01"),
    (log_text(drop="settle_pct"), "lacks settle_pct"),
    (log_text(drop="ad_peak_db"), "lacks ad_peak_db"),
    (log_text().replace("settle_pct = 0.04", "settle_pct = 0.04%"), "settle_pct is not a number"),
])
def test_settling_figures_missing_garbled_or_against_the_cmrr(tmp_path, text, says):
    write(tmp_path, "s1", text)
    with pytest.raises(ia_runs.RunsError, match=says):
        ia_runs.read(tmp_path)


@pytest.mark.parametrize("first, second", [(11.0, 40.0), (40.0, 11.0)])
def test_unsettled_samples_are_listed_latest_first_and_never_the_worst(tmp_path, first, second):
    write(tmp_path, "s1", log_text(drop="cmrr_db", settle=first))
    write(tmp_path, "s2", log_text(drop="cmrr_db", settle=second))
    write(tmp_path, "s3", log_text(65.0))
    runs = ia_runs.read(tmp_path)
    lines = []
    assert ia_runs.report(runs, lines.append, idle=write_idle(tmp_path / "idle")) == "s3"
    table = [line.split()[0] for line in lines[1:4]]
    assert table == ["s3", "s1", "s2"] if first > second else ["s3", "s2", "s1"], lines
    assert any(line.startswith("off the idle point: 0 of 1 samples; s1 not settled; s2 not settled") for line in lines), lines


def test_every_sample_unsettled_fails_the_report(tmp_path):
    write(tmp_path, "s1", log_text(drop="cmrr_db", settle=25.0))
    with pytest.raises(ia_runs.RunsError, match="no sample has a CMRR: 1 not settled"):
        ia_runs.report(ia_runs.read(tmp_path), lambda line: None)
