import math
from pathlib import Path

import pytest

import bench_netlist
from bench_netlist import control_block

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "ia_fixture.spice"
TERMS = ("acm_ad", "t_dr1", "t_beta3", "t_zt", "t_rest")


@pytest.fixture(scope="module")
def ia_control(tmp_path_factory):
    # rshunt, 10 TOhm from every node to ground, helps the extracted cells to their
    # operating point; here it would load the ideal nodes that the hand calculation
    # assumes, so the fixture runs the bench's measurement without it
    control = control_block(tmp_path_factory.mktemp("ia_netlist"), "ia")
    assert control.count("option rshunt=1e13\n") == 1
    return control.replace("option rshunt=1e13\n", "")


def run(folder, control, edit=None, **params):
    code, figures, out = bench_netlist.run_fixture(folder, FIXTURE, control, params, edit)
    return code, {k: float(v) for k, v in figures.items()}, out


def hand(r1a=1000.0, r1b=1000.0, g1=1.0, g2=1.0, beta3=1.0, r2=1000.0, r3=5000.0, y=0.0):
    """The fixture's Vout for input currents i1 into X1 and i2 into X2, and its figures."""
    def vout(i1, i2):
        w1, w2 = -r1a * g1 * i1, -r1b * g2 * i2
        return r3 * ((w1 - beta3 * w2) / r2 + y * w2), w1, w2

    ad, _, _ = vout(0.5, -0.5)
    acm, w1, w2 = vout(1.0, 1.0)
    r = acm / ad
    dr1 = 2 * (r1a - r1b) / (r1a + r1b)
    t_beta3 = 1 - beta3
    t_zt = w2 / r1b - w1 / r1a
    return {"cmrr_db": -20 * math.log10(abs(r)), "ad_kohm": abs(ad) / 1e3,
            "ad_err_pct": abs(abs(ad) / 5000.0 - 1) * 100,
            "acm_ad": r, "t_dr1": dr1, "t_beta3": t_beta3, "t_zt": t_zt,
            "t_rest": r - dr1 - t_beta3 - t_zt}


def assert_figures(f, expected, out):
    for name in ("cmrr_db", "ad_kohm", "ad_err_pct"):
        assert f[name] == pytest.approx(expected[name], rel=1e-4, abs=1e-9), (name, out)
    for name in TERMS:
        got = complex(f[name + "_re"], f[name + "_im"])
        assert abs(got - expected[name]) <= 1e-6 * abs(expected["acm_ad"]) + 1e-12, (name, got, out)


def test_cmrr_and_ad_against_a_hand_calculation(tmp_path, ia_control):
    # Ad = -r3 (r1a g1 + beta3 r1b g2) / (2 r2) = -4.9998 kOhm; Acm/Ad = 1.9e-3: 54.4 dB
    params = dict(r1a=1001.0, r1b=999.0, g1=0.9999, g2=0.9998, beta3=0.9995, y=2e-7)
    code, f, out = run(tmp_path, ia_control, **params)
    assert code == 0, out
    assert_figures(f, hand(**params), out)


@pytest.mark.parametrize("r1a, r1b", [(1002.0, 998.0), (998.0, 1002.0)])
def test_r1_term_takes_its_sign_from_the_larger_r1(tmp_path, ia_control, r1a, r1b):
    # 2 (r1a - r1b) / (r1a + r1b) = +-4e-3, and Acm/Ad with it
    code, f, out = run(tmp_path, ia_control, r1a=r1a, r1b=r1b)
    assert code == 0, out
    assert f["t_dr1_re"] == pytest.approx(4e-3 * (1 if r1a > r1b else -1), rel=1e-4), out
    assert_figures(f, hand(r1a=r1a, r1b=r1b), out)


@pytest.mark.parametrize("g1, g2", [(0.9995, 0.9990), (0.9990, 0.9995)])
def test_transimpedance_term_in_both_orders(tmp_path, ia_control, g1, g2):
    code, f, out = run(tmp_path, ia_control, g1=g1, g2=g2)
    assert code == 0, out
    assert f["t_zt_re"] == pytest.approx(g1 - g2, rel=1e-3), out
    assert_figures(f, hand(g1=g1, g2=g2), out)


def test_beta3_term_and_the_rest(tmp_path, ia_control):
    # 1 - beta3 = 3e-4; the leak y r2 = 2e-4 is left in t_rest
    code, f, out = run(tmp_path, ia_control, beta3=0.9997, y=2e-7)
    assert code == 0, out
    assert f["t_beta3_re"] == pytest.approx(3e-4, rel=1e-4), out
    assert f["t_rest_re"] == pytest.approx(2e-4, rel=1e-2), out
    assert_figures(f, hand(beta3=0.9997, y=2e-7), out)


@pytest.mark.parametrize("r3, gone", [(0.0, "Ad"), (5000.0, "Acm")])
def test_no_ad_or_no_acm_gives_no_figure(tmp_path, ia_control, r3, gone):
    # r3 = 0: no output at all; a perfect amplifier: Acm = 0, no CMRR to print
    code, f, out = run(tmp_path, ia_control, r3=r3)
    assert code == 1 and not f, (gone, out)


def test_missing_ammeter_fails(tmp_path, ia_control):
    text = FIXTURE.read_text()
    assert text.count("Vr1a w1 r1a 0\n") == 1
    code, f, out = run(tmp_path, ia_control, edit=lambda t: t.replace("Vr1a w1 r1a 0\n", "Rr1a w1 r1a 1m\n"))
    assert "Vr1a w1 r1a 0" not in (tmp_path / "deck.spice").read_text()
    assert code != 0 and not f, out


def test_missing_ammeter_fails_where_acm_is_not_zero(tmp_path, ia_control):
    # the case above is a perfect amplifier, whose Acm = 0 stops the bench alone
    code, f, out = run(tmp_path, ia_control, edit=lambda t: t.replace("Vr1a w1 r1a 0\n", "Rr1a w1 r1a 1m\n"),
                       y=2e-7)
    assert "Vr1a w1 r1a 0" not in (tmp_path / "deck.spice").read_text()
    assert code != 0 and not f, out


def test_garbled_deck_fails(tmp_path, ia_control):
    text = FIXTURE.read_text()
    assert text.count("H3 zp3 m3 Vs3 {r3}\n") == 1
    code, f, out = run(tmp_path, ia_control, edit=lambda t: t.replace("H3 zp3 m3 Vs3 {r3}\n", "H3 zp3 m3\n"))
    assert "\nH3 zp3 m3\n" in (tmp_path / "deck.spice").read_text()
    assert code != 0 and not f, out
