import math
import shutil
import subprocess
from pathlib import Path

import pytest

import bench_netlist
from bench_netlist import FIGURE, control_block, env, netlist, param_lines

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "step_fixture.spice"
SIGNALS = ["y1k_x", "y1k_w", "y1k_zp", "y10k_x", "y10k_w", "y10k_zp",
           "i1k_w", "i1k_zp", "i10k_w", "i10k_zp"]


def hand_overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


@pytest.fixture(scope="module")
def step_control(tmp_path_factory):
    """The .control ... .endc block of the step bench, from xschem's netlist."""
    return control_block(tmp_path_factory.mktemp("step_netlist"), "step")


def run_fixture(folder, control, params=None, edit=None):
    return bench_netlist.run_fixture(folder, FIXTURE, control, params, edit)


def zetas(**chosen):
    """zeta of every signal: 0.8 (1.5 %) unless chosen."""
    return {f"z_{signal}": chosen.get(signal, 0.8) for signal in SIGNALS}


def figures_as_numbers(code, figures, output):
    assert code == 0, output
    names = [f"os_{signal}" for signal in SIGNALS] + ["overshoot_pct"]
    assert sorted(figures) == sorted(names), output
    return {name: float(value) for name, value in figures.items()}


# the worst pick, in both orders

@pytest.mark.parametrize("larger, smaller", [("y1k_w", "i10k_zp"), ("i10k_zp", "y1k_w")])
def test_worst_pick_takes_the_larger(tmp_path, step_control, larger, smaller):
    # zeta 0.25 gives 44.4 %, zeta 0.4 gives 25.4 %; every other signal 1.5 %.
    code, figures, output = run_fixture(tmp_path, step_control, zetas(**{larger: 0.25, smaller: 0.4}))
    values = figures_as_numbers(code, figures, output)
    assert values["overshoot_pct"] == values[f"os_{larger}"], output
    assert values["overshoot_pct"] == pytest.approx(hand_overshoot(0.25), rel=0.02), output
    assert values[f"os_{smaller}"] == pytest.approx(hand_overshoot(0.4), rel=0.02), output


def test_worst_pick_over_nodes_of_one_case(tmp_path, step_control):
    # X larger than W and ZP in the same case
    code, figures, output = run_fixture(tmp_path, step_control,
                                        zetas(y10k_x=0.3, y10k_w=0.5, y10k_zp=0.6))
    values = figures_as_numbers(code, figures, output)
    assert values["overshoot_pct"] == values["os_y10k_x"], output
    assert values["os_y10k_x"] == pytest.approx(hand_overshoot(0.3), rel=0.02), output


# one figure against the hand formula

def test_overshoot_matches_hand_formula(tmp_path, step_control):
    # zeta 0.3: 37.2 %. A factor of 2 (18.6 or 74.5) or the undershoot side
    # measured instead (100 % at the step) is far outside 2 %.
    code, figures, output = run_fixture(tmp_path, step_control, zetas(y10k_w=0.3))
    values = figures_as_numbers(code, figures, output)
    assert values["os_y10k_w"] == pytest.approx(hand_overshoot(0.3), rel=0.02), output


def test_overshoot_of_a_falling_step(tmp_path, step_control):
    # ZP and the W of the current cases step negative in the fixture
    code, figures, output = run_fixture(tmp_path, step_control, zetas(i1k_zp=0.35, i1k_w=0.45))
    values = figures_as_numbers(code, figures, output)
    assert values["os_i1k_zp"] == pytest.approx(hand_overshoot(0.35), rel=0.02), output
    assert values["os_i1k_w"] == pytest.approx(hand_overshoot(0.45), rel=0.02), output


def test_no_overshoot_is_zero(tmp_path, step_control):
    # zeta 1.5 never passes its final value: the figure is 0 (the bench rounds
    # to 1e-4 %, above its final value's own error), never negative
    code, figures, output = run_fixture(tmp_path, step_control, zetas(y1k_x=1.5))
    values = figures_as_numbers(code, figures, output)
    assert values["os_y1k_x"] == 0 and not figures["os_y1k_x"].startswith("-"), output


# the smallest step that is measured: 0.1 mV, 0.1 uA

@pytest.mark.parametrize("name, value, measured", [
    ("a_i1k_w", "-0.11m", True), ("a_i1k_w", "-0.09m", False),
    ("a_i10k_zp", "-0.11u", True), ("a_i10k_zp", "-0.09u", False),
])
def test_smallest_step(tmp_path, step_control, name, value, measured):
    params = zetas()
    params[name] = value
    code, figures, output = run_fixture(tmp_path, step_control, params)
    if measured:
        figures_as_numbers(code, figures, output)
    else:
        assert code != 0 and not figures, output


# settling: a signal must stay within 1 % of its step in the last 4 us

@pytest.mark.parametrize("zeta, measured", [(0.013, True), (0.008, False)])
def test_settling(tmp_path, step_control, zeta, measured):
    # wn = 2 pi 2 MHz: the ringing's envelope 36 us after the step is
    # exp(-zeta wn 36 us), 0.3 % at zeta 0.013 and 2.7 % at zeta 0.008
    code, figures, output = run_fixture(tmp_path, step_control, zetas(i10k_w=zeta))
    if measured:
        values = figures_as_numbers(code, figures, output)
        assert values["os_i10k_w"] == pytest.approx(hand_overshoot(zeta), rel=0.02), output
    else:
        assert code != 0 and not figures, output
        assert "v(w) of case i10k not measured" in output, output


# X is measured in the voltage-step cases only

def test_x_of_current_cases_is_not_measured(tmp_path, step_control):
    # X rings in the current cases (zeta 0.2: 52.7 %): it is no figure and does
    # not reach overshoot_pct, which stays the largest of the ten, about 1.5 %
    params = zetas()
    params.update(a_i_x="10m", z_i_x=0.2)
    code, figures, output = run_fixture(tmp_path, step_control, params)
    values = figures_as_numbers(code, figures, output)
    assert values["overshoot_pct"] == max(values[f"os_{signal}"] for signal in SIGNALS), output
    assert values["overshoot_pct"] < 2 * hand_overshoot(0.8), output


# missing and garbled input: the bench fails and prints no figure

def test_missing_node_fails(tmp_path, step_control):
    code, figures, output = run_fixture(tmp_path, step_control, zetas(),
                                        edit=lambda t: t.replace(" s_w w rlc2", " s_w w_gone rlc2"))
    assert " s_w w_gone rlc2" in (tmp_path / "deck.spice").read_text()
    assert code != 0 and not figures, output


def test_missing_current_fails(tmp_path, step_control):
    code, figures, output = run_fixture(tmp_path, step_control, zetas(),
                                        edit=lambda t: t.replace("Vzp   zp 0 0\n", ""))
    assert "Vzp   zp 0 0" not in (tmp_path / "deck.spice").read_text()
    assert code != 0 and not figures, output


def test_garbled_deck_fails(tmp_path, step_control):
    # an element line cut short: ngspice drops it with a warning, and the filters
    # behind it pass no step
    assert FIXTURE.read_text().count("L1 m out {lf}\n") == 1
    code, figures, output = run_fixture(tmp_path, step_control, zetas(),
                                        edit=lambda t: t.replace("L1 m out {lf}\n", "L1 m out\n"))
    deck = (tmp_path / "deck.spice").read_text()
    assert "\nL1 m out\n" in deck and "L1 m out {lf}" not in deck
    assert "is not a valid inductor instance line" in output, output
    assert code != 0 and not figures, output


def test_runaway_signal_fails(tmp_path, step_control):
    # a signal beyond +-100 V is no measurement
    params = zetas()
    params["a_y1k_w"] = "200"
    code, figures, output = run_fixture(tmp_path, step_control, params)
    assert code != 0 and not figures, output


# the bench itself on the schematic at tt, 27 C, 1.2 V

def step_figure(tmp_path, max_step):
    deck = netlist(tmp_path, "step")
    lines = deck.read_text().splitlines(keepends=True)
    text = lines[0] + param_lines() + "".join(lines[1:])
    assert text.count("  tran 10n 41u 0 1u\n") == 1
    deck.write_text(text.replace("  tran 10n 41u 0 1u\n", f"  tran 10n 41u 0 {max_step}\n"))
    shutil.copy(Path(env()["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    run = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=tmp_path, env=env(),
                         timeout=600)
    figures = dict(m.groups() for m in map(FIGURE.match, run.stdout.splitlines()) if m)
    assert run.returncode == 0 and "overshoot_pct" in figures, run.stdout[-2000:]
    return float(figures["overshoot_pct"])


def test_schematic_figure_holds_with_the_longer_steps(tmp_path):
    # against steps of at most 200 ns, which the bench took before 1 us; 0.1 is 0.5 % of
    # the row's 20 % band
    (tmp_path / "long").mkdir()
    (tmp_path / "short").mkdir()
    long_steps = step_figure(tmp_path / "long", "1u")
    short_steps = step_figure(tmp_path / "short", "200n")
    assert abs(long_steps - short_steps) <= 0.1, (long_steps, short_steps)
