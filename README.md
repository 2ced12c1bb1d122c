# Canvey

Canvey sizes, draws and signs off an operational floating current conveyor (OFCC) and its
bias as one cell, `ofcc`, on IHP SG13G2 1.2 V CMOS, for instrumentation amplifiers that must
still work at 1.08 V. The cell has the ports `Y X W ZP ZN IBM VDD VSS`; its specification is
signoff/ofcc.limits.toml (beta, alpha, gamma, Zt0, supply current, overshoot, bias, start-up,
area and the amplifier's CMRR), each binding row held after extraction at 45 points: five
corners, 1.08 / 1.2 / 1.32 V, -40 / 27 / 125 C.

## Commands

    make          netlist, layout and `signoff run`; prints the verdict and spec/table.md
    make test     the tests: `make check` (the tables, then pytest), then `make signoff`

`make netlist`, `make layout`, `make tables`, `make check`, `make signoff` and `make clean` run
the parts alone. `make tables` (`canvey tables`) sweeps one sg13_lv_nmos and one sg13_lv_pmos
at tt, ff and ss and -40, 27 and 125 C into build/tables, remade only when benches/sweep.sp,
the kit's MOS models or canvey/tables.py change; `make bench-tables` times a full build on
2 cores and `make charts` draws docs/tables/. docs/tables.md says what a table holds and how
to look a size up.

`bash .ci/run` is what CI runs: it installs a venv in build/venv from pyproject.toml, builds
the tables, runs `make test` and prints the minutes of each part.

## Tools

On the PATH: `xschem`, `magic`, `netgen`, `klayout`, `ngspice`, `openvaf` and `signoff`, the
machine's sign-off command (`signoff help`). The kit is IHP SG13G2 under `PDK_ROOT`
(default /opt/pdk); the Makefile sets `PDK=ihp-sg13g2`. `PYTHON_EXE` names a Python with the
klayout module. Python 3.11 or later for the package `canvey`.

## The verdict

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that fails is listed, with its reason, in
signoff/pending; `make signoff` passes on PASS or OPEN and fails on anything else.

## Repository

    README.md  Makefile  pyproject.toml  .ci/run
    canvey/        the Python package: `canvey tables` (tables.py: build, load, lookups)
    design/        ofcc.param (every size)  xschemrc  ofcc.sch ofcc.sym ofcc_core.sch ofcc_buf.sch ofcc_bias.sch
    benches/       app.sch zt.sch step.sch (ngspice benches drawn in xschem), ofcc_nodeset.sym
                   (their starting guesses), sweep.sp (the tables' device sweep)
    layout/        ofcc.tcl lib.tcl (Magic, run in batch)
    signoff/       ofcc.toml  ofcc.limits.toml (equal copy of the locked file)  pending
    spec/          table.md values.csv (written by signoff)
    docs/          review.md (the design review's faults and what covers each), tables.md
                   and tables/ (the gm/ID charts)
    doc/           design_review.rst (cases of the second review of the plan)
    tests/         pytest

Everything built goes to build/ and is not committed.
