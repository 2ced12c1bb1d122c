import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import bench_netlist
from bench_netlist import control_block, env, netlist, param_lines

FIXTURE = Path(__file__).resolve().parent / "fixtures" / "ia_fixture.spice"
TERMS = ("acm_ad", "t_dr1", "t_beta3", "t_zt", "t_rest")
COPY = re.compile(r"^(Bmo[pn][123][gd]|Vmo[pn][123]|XMo[pn][123]) ", re.I)


def copies(folder: Path) -> str:
    """The bench's copies of the W-stage output devices, 24 lines."""
    lines = [line for line in netlist(folder, "ia").read_text().splitlines() if COPY.match(line)]
    assert len(lines) == 24, lines
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def ia_control(tmp_path_factory):
    # rshunt, 10 TOhm from every node to ground, helps the extracted cells to their
    # operating point; here it would load the ideal nodes that the hand calculation
    # assumes, so the fixture runs the bench's measurement without it
    folder = tmp_path_factory.mktemp("ia_netlist")
    control = control_block(folder, "ia")
    assert control.count("option rshunt=1e13\n") == 1
    return (param_lines() + ".lib cornerMOSlv.lib mos_tt\n" + copies(folder)
            + control.replace("option rshunt=1e13\n", ""))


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
    assert text.count("H3 zp3a m3 Vr2 {r3}\n") == 1
    code, f, out = run(tmp_path, ia_control, edit=lambda t: t.replace("H3 zp3a m3 Vr2 {r3}\n", "H3 zp3a m3\n"))
    assert "\nH3 zp3a m3\n" in (tmp_path / "deck.spice").read_text()
    assert code != 0 and not f, out


# offsets, R2's current and the W stages

# y = 2e-7 leaves a common-mode error, without which the bench prints nothing
OFFSETS = dict(y=2e-7, vos1=1.5e-3, vos2=-0.7e-3, vos3=2.2e-3, vw1=0.3e-3, vw2=-0.4e-3, vw3=0.9e-3)


def test_offsets_and_r2_current_against_a_hand_calculation(tmp_path, ia_control):
    # at DC W1 = W2 = 0 and X3 = vos3, so 2.2 uA flows from X3 back through R2 into W1,
    # 1.5 uA from X1 through R1a into W1 and 0.7 uA from W2 through R1b into X2
    code, f, out = run(tmp_path, ia_control, **OFFSETS)
    assert code == 0, out
    assert f["ios_ua"] == pytest.approx(-2.2, rel=1e-6), out
    assert (f["ix1_ua"], f["ix2_ua"]) == pytest.approx((-1.5, 0.7), rel=1e-6), out
    for n in (1, 2, 3):
        assert f[f"vos_x{n}_mv"] == pytest.approx(OFFSETS[f"vos{n}"] * 1e3, rel=1e-6), (n, out)
        assert f[f"vos_w{n}_mv"] == pytest.approx(OFFSETS[f"vw{n}"] * 1e3, rel=1e-6), (n, out)
    assert_figures(f, hand(y=2e-7), out)


@pytest.mark.parametrize("vos3, ios", [(2e-3, -2.0), (-2e-3, 2.0)])
def test_r2_current_takes_its_sign_from_w1_to_x3(tmp_path, ia_control, vos3, ios):
    code, f, out = run(tmp_path, ia_control, vos3=vos3, y=2e-7)
    assert code == 0 and f["ios_ua"] == pytest.approx(ios, rel=1e-6), out


@pytest.mark.parametrize("gw1, gw3", [(0.98, 0.5), (0.5, 0.98)])
def test_w_follower_gain_in_both_orders(tmp_path, ia_control, gw1, gw3):
    code, f, out = run(tmp_path, ia_control, gw1=gw1, gw3=gw3, y=2e-7)
    assert code == 0, out
    assert (f["gain_w1"], f["gain_w2"], f["gain_w3"]) == pytest.approx((gw1, 1.0, gw3), rel=1e-6), out


def test_copies_read_each_output_device(tmp_path, ia_control):
    # cell 2's PMOS nearly off and cell 3's NMOS off by its gate; each copy against the
    # drain current of the fixture's own device at the same voltages
    params = dict(vgp2=1.0, vgn3=0.0, vop1=0.75, von1=0.3, y=2e-7)
    probes = {f"i{d}{n}_ua": f"@n.xfo{d[1]}{n}.nsg13_lv_{'pmos' if d == 'op' else 'nmos'}[ids]"
              for n in (1, 2, 3) for d in ("op", "on")}
    control = ia_control.replace(".endc", "op\n" + "".join(f"print {p}\n" for p in probes.values()) + ".endc")
    code, f, out = run(tmp_path, control, **params)
    assert code == 0, out
    found = dict(re.findall(r"^(@n\.\S+) = (\S+)$", out, re.M))
    assert set(found) == set(probes.values()), out
    for name, probe in probes.items():
        # 1 pA apart where the device is off: gmin beside the channel
        assert f[name] == pytest.approx(abs(float(found[probe])) * 1e6, rel=1e-4, abs=1e-6), (name, out)
    assert 1 < f["iop1_ua"] < 20 and 1 < f["ion1_ua"] < 20, out
    assert f["iop2_ua"] < 0.1 * f["iop1_ua"] and abs(f["ion3_ua"]) < 1e-3, out


def test_missing_r2_ammeter_fails(tmp_path, ia_control):
    # the ammeter under another name, so that i(vr2) reads nothing
    code, f, out = run(tmp_path, ia_control, edit=lambda t: t.replace("Vr2", "Vq2"), y=2e-7)
    assert "Vq2 w1 n3 0" in (tmp_path / "deck.spice").read_text()
    assert code != 0 and not f, out


def test_missing_zt_node_fails(tmp_path, ia_control):
    code, f, out = run(tmp_path, ia_control, edit=lambda t: t.replace("xo2.x1.zt", "xo2.x1.zq"), y=2e-7)
    assert "Ez2 xo2.x1.zq ez2" in (tmp_path / "deck.spice").read_text()
    assert code != 0 and not f, out


# settling after a small step, and Ad's peaking

def ring_by_hand(fz, zeta, istep=0.1e-6, ad=5000.0, start=20e-9, rise=1e-9, window=(1.5e-6, 2e-6)):
    """ZP3's peak to peak over the window, in % of the step, for the fixture's second-order
    section driven by the bench's step (its ramp taken as 201 steps a ramp apart)."""
    w0 = 2 * math.pi * fz
    wd = w0 * math.sqrt(1 - zeta ** 2)
    t = np.linspace(*window, 20001)
    out = np.zeros_like(t)
    for delay in np.linspace(0, rise, 201):
        tau = t - start - delay
        out += 1 - np.exp(-zeta * w0 * tau) * (np.cos(wd * tau) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * tau))
    out *= ad * istep / 201
    return 100 * (out.max() - out.min()) / (ad * istep)


def test_ring_against_a_hand_calculation(tmp_path, ia_control):
    # a 5 MHz ring, some 14 steps a period: 20 % left after 1.5 us
    code, f, out = run(tmp_path, ia_control, y=2e-7, fz="5meg", zeta=0.0465)
    expected = ring_by_hand(5e6, 0.0465)
    assert 15 < expected < 25, expected
    assert code == 0, out
    assert f["settle_pct"] == pytest.approx(expected, rel=0.03), out
    assert "cmrr_db" not in f, out


@pytest.mark.parametrize("zeta, settles", [(0.0625, True), (0.0605, False)])
def test_ring_just_inside_and_just_past_ten_percent(tmp_path, ia_control, zeta, settles):
    expected = ring_by_hand(5e6, zeta)
    assert (8 < expected < 10) if settles else (10 < expected < 12), expected
    code, f, out = run(tmp_path, ia_control, y=2e-7, fz="5meg", zeta=zeta)
    assert code == 0, out
    assert f["settle_pct"] == pytest.approx(expected, rel=0.03), out
    # a sample that has not settled prints no cmrr_db and so fails the cmrr row
    assert ("cmrr_db" in f) == settles, out
    if settles:
        assert f["cmrr_db"] == pytest.approx(hand(y=2e-7)["cmrr_db"], rel=1e-4), out


def test_growing_ring_of_23_mhz_fails_the_row(tmp_path, ia_control):
    # negative damping: the ring grows from the step on, as in the amplifier that oscillates
    code, f, out = run(tmp_path, ia_control, y=2e-7, fz="23meg", zeta=-0.005)
    assert code == 0, out
    assert f["settle_pct"] > 100 and "cmrr_db" not in f, out
    assert "cmrr_db is not printed" in out, out


def test_well_damped_step_settles(tmp_path, ia_control):
    code, f, out = run(tmp_path, ia_control, y=2e-7, fz="23meg", zeta=0.7)
    assert code == 0, out
    assert f["settle_pct"] < 0.01 and "cmrr_db" in f, out


def peak_by_hand(fz, zeta):
    """20 log10 of the greatest |H| over the bench's sweep (100 kHz to 100 MHz, 10 points a
    decade) against |H| at 100 kHz."""
    f = 1e5 * 10 ** (np.arange(31) / 10)
    s = 2j * np.pi * f / (2 * math.pi * fz)
    h = np.abs(1 / (1 + 2 * zeta * s + s ** 2))
    return 20 * math.log10(h.max() / h[0])


@pytest.mark.parametrize("fz, zeta", [("19.9526231meg", 0.2), ("3.16227766meg", 0.2), ("20meg", 1.0)])
def test_ad_peak_against_a_hand_calculation(tmp_path, ia_control, fz, zeta):
    # the peak at a sweep point near the top and near the bottom of the sweep, and no peak
    # (the greatest |Ad| at the first point)
    expected = peak_by_hand(float(fz.replace("meg", "e6")), zeta)
    code, f, out = run(tmp_path, ia_control, y=2e-7, fz=fz, zeta=zeta)
    assert code == 0, out
    assert f["ad_peak_db"] == pytest.approx(expected, abs=1e-3), out
    assert (expected > 6) if zeta < 0.5 else (expected == 0), expected


def test_step_without_its_pulse_fails(tmp_path, ia_control):
    # the source still drives the ac sweep, but the transient has no step
    text = FIXTURE.read_text()
    assert text.count("Istep vmid s1 dc 0 ac 0 pulse(0 {istep} 20n 1n 1n 1 2)") == 1
    code, f, out = run(tmp_path, ia_control, y=2e-7,
                       edit=lambda t: t.replace("ac 0 pulse(0 {istep} 20n 1n 1n 1 2)", "ac 0"))
    assert code != 0 and "settle_pct" not in f and "cmrr_db" not in f, out
    assert "the step did not reach ZP3" in out, out


def test_missing_step_source_fails(tmp_path, ia_control):
    text = FIXTURE.read_text()
    assert text.count("Istep vmid s1 ") == 1
    code, f, out = run(tmp_path, ia_control, edit=lambda t: t.replace("Istep vmid s1 ", "Iq vmid s1 "), y=2e-7)
    assert "Iq vmid s1 " in (tmp_path / "deck.spice").read_text()
    assert code != 0 and "settle_pct" not in f and "cmrr_db" not in f, out


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """Bench ia on the schematic at tt, 27 C, 1.08 V without mismatch, with the drain current
    of each W-stage output device read by its own probe."""
    folder = tmp_path_factory.mktemp("ia_schematic")
    first, rest = netlist(folder, "ia").read_text().split("\n", 1)
    probes = {f"i{d}{n}_ua": f"@n.xo{n}.x1.xbw.xm{d}.nsg13_lv_{'pmos' if d == 'op' else 'nmos'}[ids]"
              for n in (1, 2, 3) for d in ("op", "on")}
    deck = first + "\n" + param_lines() + rest
    assert deck.count(".endc") == 1 and ".lib cornerMOSlv.lib mos_tt" in deck
    deck = deck.replace(".endc", "op\n" + "".join(f"print {p}\n" for p in probes.values()) + ".endc")
    (folder / "ia.spice").write_text(deck.replace(".lib cornerMOSlv.lib mos_tt", ".lib cornerMOSlv.lib mos_tt\n.temp 27"))
    shutil.copy(Path(env()["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    result = subprocess.run(["ngspice", "-b", "ia.spice"], capture_output=True, text=True, cwd=folder, env=env())
    out = result.stdout + result.stderr
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.M)}
    found = {k: float(v) for k, v in re.findall(r"^(@n\.\S+) = (\S+)$", result.stdout, re.M)}
    assert set(found) == set(probes.values()), out[-3000:]
    return figures, {name: abs(found[probe]) * 1e6 for name, probe in probes.items()}, out


def test_copies_read_the_cells_own_devices_on_the_schematic(schematic):
    # without mismatch a copy is the cell's device at the same voltages: 3.8 to 3.9 uA each
    figures, own, out = schematic
    for name, current in own.items():
        assert 2 < current < 8, (name, current)
        assert figures[name] == pytest.approx(current, rel=1e-3), (name, out[-3000:])


def test_r2_current_is_the_offsets_over_r2_on_the_schematic(schematic):
    # W1 - X1 = R1a Ix1 and W2 - X2 = R1b Ix2, so R2 carries
    # (Vos1 - Vos2 - Vos3 + R1a Ix1 - R1b Ix2) / R2 from W1 into X3, 1 kOhm each
    figures, _, out = schematic
    hand = (figures["vos_x1_mv"] - figures["vos_x2_mv"] - figures["vos_x3_mv"]
            + figures["ix1_ua"] - figures["ix2_ua"]) / 1e3 / 1000.0 * 1e6
    assert abs(figures["ios_ua"]) > 0.01, out[-3000:]
    assert figures["ios_ua"] == pytest.approx(hand, rel=0.02), out[-3000:]
