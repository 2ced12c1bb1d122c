# bench range's .control block on a fixture of controlled sources with known transfers
# (tests/fixtures/range_fixture.spice), and its class-AB currents against the schematic's
# own device probes; without xschem and ngspice on the PATH these tests fail

import shutil
import subprocess
from pathlib import Path

import pytest

import bench_netlist
from bench_netlist import FIGURE, control_block, env, netlist

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "range_fixture.spice"
CURRENT_FIGURES = ["linear_w_source_ua", "linear_w_sink_ua", "linear_x_source_ua", "linear_x_sink_ua",
                   "precision_w_source_ua", "precision_w_sink_ua",
                   "linear_w_ua", "linear_x_ua", "precision_w_ua"]
VOLTAGE_FIGURES = ["y_low_v", "y_high_v", "w_low_v", "w_high_v", "zp_low_v", "zp_high_v"]
IDLE_FIGURES = ["idle_wp_ua", "idle_wn_ua", "idle_xp_ua", "idle_xn_ua"]
SWEEP_END = 30


@pytest.fixture(scope="module")
def range_control(tmp_path_factory):
    return control_block(tmp_path_factory.mktemp("range_netlist"), "range")


def run_fixture(folder, control, params=None, edit=None):
    return bench_netlist.run_fixture(folder, FIXTURE, control, params, edit)


def figures_as_numbers(code, figures, output):
    assert code == 0, output
    assert sorted(figures) == sorted(CURRENT_FIGURES + VOLTAGE_FIGURES + IDLE_FIGURES), output
    return {name: float(value) for name, value in figures.items()}


def failed(code, figures):
    return code != 0 and not figures


# the unloaded fixture holds every criterion to the sweep's end

def test_flat_fixture_reaches_the_sweep_end(tmp_path, range_control):
    values = figures_as_numbers(*run_fixture(tmp_path, range_control))
    for name in CURRENT_FIGURES:
        assert values[name] == SWEEP_END, (name, values)
    for name in IDLE_FIGURES:
        assert values[name] == pytest.approx(4.0, rel=1e-6), (name, values)


# linear range: beta, alpha and gamma within 0.97 .. 1.03, Zt at 200 kOhm or more

@pytest.mark.parametrize("params, last", [
    ({"gamma_src": -0.0301 / 13}, 12),      # 0.9699 at 13 uA
    ({"gamma_src": -0.0299 / 13}, 13),      # 0.9701 at 13 uA, 0.9678 at 14
    ({"beta_src": 0.0301 / 13}, 12),        # 1.0301 at 13 uA
    ({"r_src": 0.0301 / 13}, 12),           # alpha 1.0303 at 13 uA (g0 adds 2e-4)
    ({"zt_src": -(1e6 - 199.9e3) / 13}, 12),  # 199.9 kOhm at 13 uA
    ({"zt_src": -(1e6 - 200.1e3) / 13}, 13),
])
def test_linear_range_ends_before_the_first_broken_step(tmp_path, range_control, params, last):
    values = figures_as_numbers(*run_fixture(tmp_path, range_control, params))
    assert values["linear_w_source_ua"] == last, values
    assert values["linear_x_source_ua"] == last, values
    assert values["linear_w_sink_ua"] == SWEEP_END, values
    assert values["linear_w_ua"] == last and values["linear_x_ua"] == last, values
    # the precision range never reaches past the linear one
    assert values["precision_w_source_ua"] <= last, values


@pytest.mark.parametrize("source, sink", [(12, 5), (5, 12)])
def test_linear_figure_is_the_smaller_side(tmp_path, range_control, source, sink):
    # gamma leaves the band just after each side's last step
    params = {"gamma_src": -0.0301 / (source + 1), "gamma_snk": -0.0301 / (sink + 1)}
    values = figures_as_numbers(*run_fixture(tmp_path, range_control, params))
    assert values["linear_w_source_ua"] == source and values["linear_w_sink_ua"] == sink, values
    assert values["linear_x_source_ua"] == source and values["linear_x_sink_ua"] == sink, values
    assert values["linear_w_ua"] == min(source, sink), values
    assert values["linear_x_ua"] == min(source, sink), values


def test_break_at_the_first_step_gives_zero(tmp_path, range_control):
    values = figures_as_numbers(*run_fixture(tmp_path, range_control, {"beta_snk": 0.05}))
    assert values["linear_w_sink_ua"] == 0 and values["linear_w_ua"] == 0, values
    assert values["precision_w_sink_ua"] == 0 and values["precision_w_ua"] == 0, values
    assert values["linear_w_source_ua"] == SWEEP_END, values


def test_a_broken_step_ends_the_range_though_later_steps_pass(tmp_path, range_control):
    # Zt dips under 200 kOhm at 4 uA only: the range is 3, though 5 to 30 pass
    edit = lambda text: text.replace(
        "Bzt    nzt 0 V = {zt0}", "Bzt    nzt 0 V = {zt0} - (abs(v(u) - 4) < 0.5 ? 900e3 : 0)")
    code, figures, output = run_fixture(tmp_path, range_control, edit=edit)
    assert "(abs(v(u) - 4) < 0.5 ? 900e3 : 0)" in (tmp_path / "deck.spice").read_text()
    values = figures_as_numbers(code, figures, output)
    assert values["linear_w_source_ua"] == 3, values


def test_linear_and_precision_found_in_separate_intervals(tmp_path, range_control):
    # precision breaks at 8 uA and linear at 17, each judged on its own
    params = {"gamma_src": -0.0301 / 17, "g_src": 1.01e-4 / 8 / 1e3}
    values = figures_as_numbers(*run_fixture(tmp_path, range_control, params))
    assert values["linear_w_source_ua"] == 16 and values["precision_w_source_ua"] == 7, values
    assert values["linear_x_source_ua"] == 16, values


# precision range: R2 g_W, 1 - beta and R1/Zt move by 1e-4 at most together

@pytest.mark.parametrize("params, last", [
    ({"g_src": 1.01e-4 / 8 / 1e3}, 7),      # R2 g_W moves 1.01e-4 at 8 uA
    ({"g_src": 0.99e-4 / 8 / 1e3}, 8),      # 0.99e-4 at 8 uA, 1.11e-4 at 9
    ({"beta_src": 1.01e-4 / 8}, 7),
    # the three moves add: 0.5e-4 + 0.3e-4 + 0.21e-4 at 8 uA
    ({"g_src": 0.5e-4 / 8 / 1e3, "beta_src": 0.3e-4 / 8,
      "zt_src": 1e6 / (1 - 0.21e-4 * 1e6 / 1e3) / 8 - 1e6 / 8}, 7),
])
def test_precision_range_just_past_1e_4(tmp_path, range_control, params, last):
    values = figures_as_numbers(*run_fixture(tmp_path, range_control, params))
    assert values["precision_w_source_ua"] == last, values
    assert values["precision_w_sink_ua"] == SWEEP_END, values
    assert values["precision_w_ua"] == last, values
    assert values["linear_w_ua"] == SWEEP_END, values


def test_precision_moves_are_summed_by_hand(tmp_path, range_control):
    # R1/Zt alone: 1k (1/Zt0 - 1/Zt) with Zt = 1 MOhm + n zt_src reaches 1.01e-4 at 9 uA,
    # so the range is 8; twice the move would end it at 4
    zt_src = 1e6 / (1 - 1e-4 * 1e6 / 1e3 * 1.01) / 9 - 1e6 / 9
    values = figures_as_numbers(*run_fixture(tmp_path, range_control, {"zt_src": zt_src}))
    assert values["precision_w_source_ua"] == 8, values


@pytest.mark.parametrize("params, last", [
    ({"a_snk": -1.01e-3 / 5}, 4),           # the follower 1.01e-3 low at -5 uA
    ({"a_snk": -0.99e-3 / 5}, 5),
    ({"wp_snk": -0.901 / 6}, 5),            # the W PMOS at 0.099 of idle at -6 uA
    ({"wp_snk": -0.899 / 6}, 6),
])
def test_precision_follower_and_device_share(tmp_path, range_control, params, last):
    values = figures_as_numbers(*run_fixture(tmp_path, range_control, params))
    assert values["precision_w_sink_ua"] == last, values
    assert values["precision_w_source_ua"] == SWEEP_END, values
    assert values["linear_w_sink_ua"] == SWEEP_END, values


@pytest.mark.parametrize("source, sink", [(9, 3), (3, 9)])
def test_precision_figure_is_the_smaller_side(tmp_path, range_control, source, sink):
    params = {"g_src": 1.01e-4 / (source + 1) / 1e3, "g_snk": 1.01e-4 / (sink + 1) / 1e3}
    values = figures_as_numbers(*run_fixture(tmp_path, range_control, params))
    assert values["precision_w_source_ua"] == source, values
    assert values["precision_w_sink_ua"] == sink, values
    assert values["precision_w_ua"] == min(source, sink), values


# voltage ranges, information: Y and W in DC sweeps of 10 mV, ZP in steps of 50 mV, from
# VMID (0.54 V in the fixture); X and W stop following Y at y_edge, W stops at w_edge

def test_voltage_ranges(tmp_path, range_control):
    params = {"y_edge": 0.225, "w_edge": 0.425, "zp_edge": 0.125}
    values = figures_as_numbers(*run_fixture(tmp_path, range_control, params))
    expected = {"y_low_v": 0.32, "y_high_v": 0.76, "w_low_v": 0.12, "w_high_v": 0.96,
                "zp_low_v": 0.44, "zp_high_v": 0.64}
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-9), (name, values)


# what cannot be measured fails, with no figure

def test_missing_current_fails(tmp_path, range_control):
    edit = lambda text: text.replace("Vzn   zn 0 0\n", "")
    code, figures, output = run_fixture(tmp_path, range_control, edit=edit)
    assert "Vzn   zn 0 0" not in (tmp_path / "deck.spice").read_text()
    assert failed(code, figures), output


def test_missing_zt_node_fails(tmp_path, range_control):
    edit = lambda text: text.replace("Bzt_n xdut.x1.zt 0", "Bzt_n xdut.x1.zt_gone 0")
    code, figures, output = run_fixture(tmp_path, range_control, edit=edit)
    assert "xdut.x1.zt_gone" in (tmp_path / "deck.spice").read_text()
    assert failed(code, figures), output


def test_missing_device_copy_fails(tmp_path, range_control):
    edit = lambda text: text.replace("Vaxn  dxn 0 0\n", "")
    code, figures, output = run_fixture(tmp_path, range_control, edit=edit)
    assert failed(code, figures), output


def test_garbled_transfer_fails(tmp_path, range_control):
    # a division by zero in Zt's line: ngspice gives no operating point
    edit = lambda text: text.replace("Bxa   0 xa I = (v(w) - v(vmid)) / v(nzt)",
                                     "Bxa   0 xa I = (v(w) - v(vmid)) / 0")
    code, figures, output = run_fixture(tmp_path, range_control, edit=edit)
    assert "/ 0\n" in (tmp_path / "deck.spice").read_text()
    assert failed(code, figures), output


def test_unparsed_line_fails(tmp_path, range_control):
    # the W ammeter's line cut short: ngspice cannot read it
    edit = lambda text: text.replace("Vw    wi 0 0\n", "Vw    wi\n")
    code, figures, output = run_fixture(tmp_path, range_control, edit=edit)
    assert "\nVw    wi\n" in (tmp_path / "deck.spice").read_text()
    assert failed(code, figures), output


def test_device_without_idle_current_fails(tmp_path, range_control):
    code, figures, output = run_fixture(tmp_path, range_control, {"idle": "0.5n"})
    assert failed(code, figures), output
    assert "carries no current unloaded" in output, output


# the output devices' copies against the schematic's own probes, tt, 27 C, 1.08 V

PROBES = {
    "idle_wp_ua": "@n.xdut.x1.xbw.xmop.nsg13_lv_pmos[ids]",
    "idle_wn_ua": "@n.xdut.x1.xbw.xmon.nsg13_lv_nmos[ids]",
    "idle_xp_ua": "@n.xdut.x1.xbx.xmop.nsg13_lv_pmos[ids]",
    "idle_xn_ua": "@n.xdut.x1.xbx.xmon.nsg13_lv_nmos[ids]",
}


def test_copies_read_the_output_devices(tmp_path):
    deck = netlist(tmp_path, "range")
    lines = deck.read_text().splitlines(keepends=True)
    text = lines[0] + bench_netlist.param_lines() + "".join(lines[1:])
    probe = "".join(f"let probe_{name} = abs({vector}) * 1e6\necho \"probe_{name} = $&probe_{name}\"\n"
                    for name, vector in PROBES.items())
    # a second run of the same deck: an op with the devices' own probes, after the bench
    assert text.count("\n.endc") == 1
    text = text.replace("\n.endc", "\nsave all " + " ".join(PROBES.values()) + "\nop\n" + probe + ".endc")
    deck.write_text(text)
    shutil.copy(Path(env()["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    run = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=tmp_path,
                         env=env(), timeout=600)
    figures = dict(m.groups() for m in map(FIGURE.match, run.stdout.splitlines()) if m)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-2000:]
    for name in PROBES:
        copy, device = float(figures[name]), float(figures[f"probe_{name}"])
        # about 4 uA each; 1 % is far inside a factor of 2 or a device of the other stage
        assert copy == pytest.approx(device, rel=0.01), (name, copy, device)
        assert 1 < device < 20, (name, device)
