import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAKEFILE = ROOT / "Makefile"
PORTS = ["Y", "X", "W", "ZP", "ZN", "IBM", "VDD", "VSS"]
DIRS = ["in", "in", "out", "out", "out", "out", "inout", "inout"]


def make(folder, *args, **extra_env):
    env = dict(os.environ, PDK="ihp-sg13g2", **extra_env)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.setdefault("HOME", str(folder))
    return subprocess.run(
        ["make", "--no-print-directory", "-C", str(folder), "-f", str(MAKEFILE), *args],
        capture_output=True, text=True, env=env, timeout=300,
    )


# make signoff: the verdict

FAKE_SIGNOFF = """#!/bin/bash
# stand-in for signoff: prints the lines of $FAKE_LINES, writes a table, exits $FAKE_EXIT
# signoff leaves its table and values in build/signoff/ofcc/spec/
mkdir -p build/signoff/ofcc/spec
if [ -n "${FAKE_TABLE:-}" ]; then
  echo "$FAKE_TABLE" > build/signoff/ofcc/spec/table.md
  echo "row,worst" > build/signoff/ofcc/spec/values.csv
fi
if [ -n "${FAKE_LINES:-}" ]; then printf '%s\\n' "$FAKE_LINES"; fi
exit "${FAKE_EXIT:-0}"
"""


def run_signoff(tmp_path, lines, code=0, table="| row | worst |"):
    fake = tmp_path / "fake_signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    # netlist and layout are taken as made: only the verdict is under test.
    return make(tmp_path, "signoff", "-o", "netlist", "-o", "layout", "-o", "tables", f"SIGNOFF={fake}",
                FAKE_LINES="\n".join(lines), FAKE_EXIT=str(code), FAKE_TABLE=table)


@pytest.mark.parametrize("last", [
    "SIGNOFF PASS ofcc (signed off): 9 passed",
    "SIGNOFF OPEN ofcc (not signed off): 7 passed; open: spec, faults",
    "SIGNOFF PASS",
])
def test_signoff_passes_on_pass_and_open(tmp_path, last):
    run = run_signoff(tmp_path, ["signoff 1.6c: ofcc", "pass drc", last])
    assert run.returncode == 0, run.stdout + run.stderr
    assert "| row | worst |" in run.stdout
    assert "took" in run.stdout


@pytest.mark.parametrize("last, code", [
    ("SIGNOFF FAIL ofcc (not signed off): 0 passed; failed: drc", 1),
    ("SIGNOFF ERROR signoff/ofcc.toml: an unknown key", 2),
    ("SIGNOFF PARTIAL ofcc (not signed off): 1 passed", 0),
    ("SIGNOFF FAIL ofcc (not signed off)", 0),      # the line counts, not the exit status
    ("SIGNOFF PASSED", 0),                         # garbled
    ("Traceback (most recent call last):", 1),
])
def test_signoff_fails_on_anything_else(tmp_path, last, code):
    run = run_signoff(tmp_path, ["signoff 1.6c: ofcc", last], code=code)
    assert run.returncode != 0
    assert "fails on the last line" in run.stdout


def test_signoff_reads_the_last_line_only(tmp_path):
    # PASS then FAIL fails; FAIL then OPEN passes.
    run = run_signoff(tmp_path, ["SIGNOFF PASS ofcc", "SIGNOFF FAIL ofcc"])
    assert run.returncode != 0
    run = run_signoff(tmp_path, ["SIGNOFF FAIL ofcc", "SIGNOFF OPEN ofcc"])
    assert run.returncode == 0, run.stdout + run.stderr


def test_signoff_fails_with_no_output(tmp_path):
    run = run_signoff(tmp_path, [], code=0)
    assert run.returncode != 0


def test_signoff_fails_when_the_tool_is_missing(tmp_path):
    run = make(tmp_path, "signoff", "-o", "netlist", "-o", "layout", "-o", "tables",
               f"SIGNOFF={tmp_path / 'no_such_signoff'}")
    assert run.returncode != 0


def test_signoff_prints_no_stale_table(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| stale |\n")
    os.utime(tmp_path / "spec" / "table.md", (1, 1))
    run = run_signoff(tmp_path, ["SIGNOFF OPEN ofcc"], table="")
    assert run.returncode == 0
    assert "| stale |" not in run.stdout
    assert "wrote no spec/table.md" in run.stdout


def test_signoff_copies_no_stale_run_table(tmp_path):
    built = tmp_path / "build" / "signoff" / "ofcc" / "spec"
    built.mkdir(parents=True)
    (built / "table.md").write_text("| stale run |\n")
    os.utime(built / "table.md", (1, 1))
    run = run_signoff(tmp_path, ["SIGNOFF OPEN ofcc"], table="")
    assert run.returncode == 0
    assert "| stale run |" not in run.stdout
    assert not (tmp_path / "spec" / "table.md").exists()


def test_signoff_copies_the_new_table_and_values(tmp_path):
    run = run_signoff(tmp_path, ["SIGNOFF OPEN ofcc"], table="| fresh |")
    assert run.returncode == 0, run.stdout + run.stderr
    assert (tmp_path / "spec" / "table.md").read_text() == "| fresh |\n"
    assert (tmp_path / "spec" / "values.csv").read_text() == "row,worst\n"
    assert "| fresh |" in run.stdout


# make netlist: a stand-in cell of one transistor

HEAD = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def symbol(order):
    lines = ["v {xschem version=3.4.7 file_version=1.2}",
             'G {type=subcircuit', 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}", "L 4 -60 -100 60 -100 {}", "L 4 -60 100 60 100 {}"]
    for i, k in enumerate(order):
        y = -80 + 20 * i
        lines.append(f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5} {{name={PORTS[k]} dir={DIRS[k]}}}")
    return "\n".join(lines) + "\n"


def cell(device="sg13g2_pr/sg13_lv_nmos.sym"):
    lines = list(HEAD)
    for i, (port, d) in enumerate(zip(PORTS, DIRS)):
        pin = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[d]
        lines.append(f"C {{{pin}}} 0 {40 * i} 0 0 {{name=p{i} lab={port}}}")
    lines += [
        f"C {{{device}}} 300 0 0 0 {{name=M1 l=l_in w=w_in ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}",
        "C {lab_pin.sym} 320 -30 0 0 {name=p20 lab=X}",
        "C {lab_pin.sym} 280 0 0 0 {name=p21 lab=Y}",
        "C {lab_pin.sym} 320 30 0 0 {name=p22 lab=VSS}",
        "C {lab_pin.sym} 320 0 0 0 {name=p23 lab=VSS}",
    ]
    return "\n".join(lines) + "\n"


def bench(name, with_dut=True):
    lines = list(HEAD)
    if with_dut:
        lines.append("C {ofcc.sym} 400 0 0 0 {name=xdut}")
        for i, port in enumerate(PORTS):
            lines.append(f"C {{lab_pin.sym}} 340 {-80 + 20 * i} 0 0 {{name=q{i} lab={port}}}")
    lines.append('C {code_shown.sym} 0 -300 0 0 {name=NGSPICE only_toplevel=true value="'
                 f'\n.control\nop\necho {name}_figure = 1\n.endc\n"}}')
    return "\n".join(lines) + "\n"


BENCHES = ("app", "zt", "step", "bias", "startup", "ia", "range")
PARAMS = "* stand-in sizes\n.param w_in = 2u l_in = 0.5u\n.param w_x = 1u\n+ l_x = 1u\n.param rf = 1k\n"


@pytest.fixture
def standin(tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "design" / "xschemrc", tmp_path / "design" / "xschemrc")
    (tmp_path / "design" / "ofcc.sym").write_text(symbol(range(8)))
    (tmp_path / "design" / "ofcc.sch").write_text(cell())
    (tmp_path / "design" / "ofcc.param").write_text(PARAMS)
    for name in BENCHES:
        (tmp_path / "benches" / f"{name}.sch").write_text(bench(name))
    return tmp_path


def test_netlist_writes_the_cell_and_decks(standin):
    run = make(standin, "netlist")
    assert run.returncode == 0, run.stdout + run.stderr
    cell_lines = (standin / "build/netlist/ofcc.spice").read_text().splitlines()
    assert cell_lines[0].startswith("*")
    assert cell_lines[1:5] == PARAMS.splitlines()[1:]
    assert ".subckt ofcc Y X W ZP ZN IBM VDD VSS" in cell_lines
    assert "XM1 X Y VSS VSS sg13_lv_nmos w=w_in l=l_in ng=1 m=1" in cell_lines
    assert cell_lines.index(".ends") > cell_lines.index(".subckt ofcc Y X W ZP ZN IBM VDD VSS")
    for name in BENCHES:
        deck = (standin / f"build/benches/{name}.spice").read_text().splitlines()
        assert deck[0].startswith("**")                 # xschem's title line stays first
        assert deck[1:5] == PARAMS.splitlines()[1:]
        assert f"echo {name}_figure = 1" in deck
        assert "xdut Y X W ZP ZN IBM VDD VSS ofcc" in deck
    assert (standin / "build/benches/.spiceinit").is_file()


def test_netlist_fails_on_port_order(standin):
    (standin / "design" / "ofcc.sym").write_text(symbol([1, 0, 2, 3, 4, 5, 6, 7]))
    run = make(standin, "netlist")
    assert run.returncode != 0
    assert "no '.subckt ofcc Y X W ZP ZN IBM VDD VSS'" in run.stdout
    assert not (standin / "build/netlist/ofcc.spice").exists()


def test_netlist_fails_on_a_missing_symbol(standin):
    (standin / "design" / "ofcc.sch").write_text(cell(device="no_such_device.sym"))
    run = make(standin, "netlist")
    assert run.returncode != 0
    assert "a symbol is missing" in run.stdout


def test_netlist_fails_without_param_lines(standin):
    (standin / "design" / "ofcc.param").write_text("* sizes\nw_in = 2u\n")
    run = make(standin, "netlist")
    assert run.returncode != 0
    assert "design/ofcc.param holds no .param line" in run.stderr
    assert not (standin / "build/netlist/ofcc.spice").exists()


def test_netlist_fails_without_param_file(standin):
    (standin / "design" / "ofcc.param").unlink()
    run = make(standin, "netlist")
    assert run.returncode != 0
    assert "design/ofcc.param" in run.stderr


def test_netlist_fails_on_a_garbled_schematic(standin):
    (standin / "design" / "ofcc.sch").write_text("garbled\n{{{\n")
    run = make(standin, "netlist")
    assert run.returncode != 0
    assert "the subcircuit ofcc holds no device" in run.stdout


def test_netlist_fails_on_a_bench_without_the_cell(standin):
    (standin / "benches" / "zt.sch").write_text(bench("zt", with_dut=False))
    run = make(standin, "netlist")
    assert run.returncode != 0
    assert "benches/zt.sch holds no instance of ofcc" in run.stdout


# bad set-ups stop before any work

def test_another_kit_stops_every_target(standin):
    run = make(standin, "netlist", "PDK=nokit")
    assert run.returncode != 0
    assert "PDK=nokit" in run.stderr and "ihp-sg13g2 only" in run.stderr
    assert not (standin / "build").exists()


def test_a_pdk_root_without_the_kit_stops(standin, tmp_path_factory):
    root = tmp_path_factory.mktemp("nokit_root")
    run = make(standin, "netlist", PDK_ROOT=str(root))
    assert run.returncode != 0
    assert f"PDK_ROOT={root} holds no kit ihp-sg13g2" in run.stderr
    assert not (standin / "build").exists()


def test_clean_needs_no_kit(standin):
    run = make(standin, "clean", "PDK=nokit")
    assert run.returncode == 0, run.stdout + run.stderr


def fake_program(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return path


def test_python_exe_without_klayout_stops_layout_at_once(standin):
    python = fake_program(standin, "python-without-klayout", "exit 1")
    run = make(standin, "layout", PYTHON_EXE=str(python))
    assert run.returncode != 0
    assert f"PYTHON_EXE={python} has no klayout module" in run.stdout
    assert "set PYTHON_EXE, for example make PYTHON_EXE=/path/to/python3 layout" in run.stdout
    assert not (standin / "build").exists()


def test_python_exe_without_klayout_stops_make_test_before_the_tables(standin):
    python = fake_program(standin, "python-without-klayout", "exit 1")
    run = make(standin, "test", PYTHON_EXE=str(python))
    assert run.returncode != 0
    assert "has no klayout module" in run.stdout
    assert not (standin / "build").exists()


def test_python_exe_with_klayout_is_used(standin):
    python = fake_program(standin, "python-with-klayout", "exit 0")
    run = make(standin, "klayout-python", PYTHON_EXE=str(python))
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"the GDS step runs with {python}" in run.stdout


def test_an_old_python_stops_the_venv(standin):
    python = fake_program(standin, "python3.9", 'if [ "$1" = --version ]; then echo "Python 3.9.2"; fi; exit 1')
    (standin / "pyproject.toml").write_text("[project]\nname = 'standin'\n")
    run = make(standin, "venv", f"PYTHON3={python}")
    assert run.returncode != 0
    assert "is 'Python 3.9.2'; Canvey needs Python 3.11 or later" in run.stdout
    assert not (standin / "build" / "venv").exists()


# make signoff-times: the cost of the last sign-off run

def signoff_run(folder, runs, faults=()):
    run_folder = folder / "signoff"
    (run_folder / "spec").mkdir(parents=True)
    (run_folder / "report.json").write_text("{}\n")
    start = 1_700_000_000.0
    for bench, seconds in runs.items():
        for i, length in enumerate(seconds):
            run = run_folder / "spec" / bench / f"tt_{i}"
            run.mkdir(parents=True)
            (run / "run.sp").write_text("* deck\n")
            (run / "run.log").write_text("figure = 1\n")
            os.utime(run / "run.sp", (start, start))
            os.utime(run / "run.log", (start + length, start + length))
    for name, (first, last) in faults:
        fault = run_folder / "faults" / name
        (fault / "run" / "spec" / "bias" / "tt").mkdir(parents=True)
        for file, when in (("patch.log", first), ("run/spec/bias/tt/run.sp", first + 1), ("run.log", last)):
            (fault / file).write_text("\n")
            os.utime(fault / file, (start + when, start + when))
    return run_folder


def times(run_folder):
    run = make(run_folder.parent, "signoff-times", f"SIGNOFF_RUN={run_folder}")
    rows = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if words and words[-1].isdigit():
            counted = len(words) > 2 and words[-2].isdigit()
            rows[" ".join(words[:-2] if counted else words[:-1])] = words[-2:] if counted else words[-1:]
    return run, rows


def test_signoff_times_sums_each_bench_and_times_each_fault(tmp_path):
    run_folder = signoff_run(tmp_path, {"step": [10.0, 3.0], "bias": [100.0]}, faults=[("rppd_short", (0.0, 250.0))])
    run, rows = times(run_folder)
    assert run.returncode == 0, run.stdout + run.stderr
    assert rows["step"] == ["2", "13"]
    assert rows["bias"] == ["1", "100"]
    assert rows["spec, summed"] == ["113"]
    assert rows["fault rppd_short"] == ["1", "250"]


def test_signoff_times_fails_without_a_run(tmp_path):
    run = make(tmp_path, "signoff-times", f"SIGNOFF_RUN={tmp_path / 'none'}")
    assert run.returncode != 0
    assert "no sign-off run" in run.stdout


def test_signoff_times_fails_on_a_run_without_its_log(tmp_path):
    run_folder = signoff_run(tmp_path, {"step": [10.0, 3.0]})
    (run_folder / "spec" / "step" / "tt_1" / "run.log").unlink()
    run, _ = times(run_folder)
    assert run.returncode != 0
    assert "tt_1/ has no run.log" in run.stdout


def test_signoff_times_fails_on_a_bench_without_runs(tmp_path):
    run_folder = signoff_run(tmp_path, {"step": [10.0]})
    (run_folder / "spec" / "zt").mkdir()
    run, _ = times(run_folder)
    assert run.returncode != 0
    assert "zt/ holds no run" in run.stdout
