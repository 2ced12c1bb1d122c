import pytest

from canvey import ia_runs


def log_text(cmrr=60.0, terms=None, drop=None, extra=""):
    terms = terms or {}
    lines = ["Note: ngspice chatter", f"cmrr_db = {cmrr}", "ad_kohm = 4.99", "ad_err_pct = 0.2",
             "acm_ad_re = 1e-4", "acm_ad_im = 9e-4"]
    for term in ia_runs.TERMS:
        real, imaginary = terms.get(term, (1e-5, -1e-5))
        lines += [f"{term}_re = {real}", f"{term}_im = {imaginary}"]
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
