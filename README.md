# Canvey

Canvey sizes, draws and signs off an operational floating current conveyor (OFCC) and its
bias as one cell, `ofcc`, on IHP SG13G2 1.2 V CMOS, for instrumentation amplifiers that must
still work at 1.08 V. The cell has the ports `Y X W ZP ZN IBM VDD VSS`; its specification is
signoff/ofcc.limits.toml (beta, alpha, gamma, Zt0, supply current, overshoot, bias, start-up,
area and the amplifier's CMRR), each binding row held after extraction at 45 points: five
corners, 1.08 / 1.2 / 1.32 V, -40 / 27 / 125 C.

Every use closes the W-X loop with a resistor RF from W to X, and RF must be 1 to 10 kOhm,
the range that the benches hold. A smaller RF, or a wire, is not supported: the W-X loop then
rings, and at the slow corner and -40 C it oscillates (Sizing and predictions, section The
overshoot row).

## Set-up

On a machine with the tools below, a fresh clone needs two commands and nothing else:

    make          netlist, layout and `signoff run`; prints the verdict and spec/table.md
    make test     the tests: `make check`, `make signoff`, `make signoff-times`, then `make ia-report`

The first target that runs canvey makes build/venv from pyproject.toml with PATH's python3
(or `PYTHON3=...`), installs canvey into it and runs every `canvey` call from there. Python
3.11.7 and 3.13.5 have been run. xschem's user folder $HOME/.xschem is made where it is
missing, so an empty HOME works.

| command | what it runs | simulations | time on 8 cores |
|---|---|---|---|
| `make` | netlist, layout, the tables where missing, `signoff run signoff/ofcc.toml`: DRC, LVS and extraction, then the benches on the extracted cell | 220 ngspice runs (app, zt and step at 45 points, bias, startup and range at 15, ia on 40 mismatch samples, each with a transient) and some 30 more for the faults | 53.8 min |
| `make test` | `make check` (the tables if they are out of date, `make predict-check`, pytest), `make signoff` as above, `make ia-report` | the tables' 18 sweeps, predict-check's 9 runs, the tests' short runs, then sign-off's | 60.9 min as `bash .ci/run` |

The times are those of `bash .ci/run` on a fresh clone of commit 5562a50 on 8 cores. On 2
cores the sign-off's benches and faults sum to over two hours, longer than the 120 minutes
after which CI is stopped (signoff/pending, canvey:ci-time).

Each long stage prints a line when it starts and as its runs end (`k of n`); sign-off prints
its own lines as each check ends.

On the PATH: `xschem`, `magic`, `netgen`, `klayout`, `ngspice`, `openvaf` and `signoff`, the
machine's sign-off command (`signoff help`), with `make`, bash and /usr/bin/time (for `make
bench`). The kit is IHP SG13G2 under `PDK_ROOT` (default /opt/pdk); the Makefile sets
`PDK=ihp-sg13g2` and stops at once on another PDK or a PDK_ROOT without the kit. The GDS step
needs a Python with the klayout module: `PYTHON_EXE` if it is set, else python3 or
/usr/bin/python3 if either has it; without one, `make` and `make test` stop at once and say
how to set PYTHON_EXE.

The Python packages, from pyproject.toml (lowest versions run):

| package | used for |
|---|---|
| numpy 2.4.6 | the tables' arrays and their interpolation |
| scipy 1.17.1 | the sizer's and predictor's root finding |
| spicelib 1.6.4 | reading ngspice's raw files when the tables are built |
| matplotlib 3.11.2 | the gm/ID charts of doc/tables and the CMRR histogram of doc/cmrr.md |
| pytest 9.2.0 | the tests (the extra `test`, which the Makefile installs) |

## Commands

`make netlist`, `make layout`, `make tables`, `make predict-check`, `make check`, `make signoff`
and `make clean` run the parts alone. `make tables` (`canvey tables`) sweeps one sg13_lv_nmos
and one sg13_lv_pmos at tt, ff and ss and -40, 27 and 125 C into build/tables, remade only when
benches/sweep.sp, the kit's MOS models or canvey/tables.py change; `make charts` draws
doc/tables/. doc/tables.md says what a table holds and how to look a size up. `make bench` is
a benchmark, not a test: it prints the seconds and peak memory of the tables' full build on 1
and 2 workers, `canvey size`, `canvey size --bias` and `canvey predict --all`, one after another.
`make signoff-times` prints the cost of the last sign-off run from the times of its files:
each bench's runs and their summed seconds, and each fault's seconds; `make test` runs it after
`make signoff`.

`canvey size` sizes the OFCC from design/targets.toml (branch currents in units of the bias
current; gm/ID, L and VDS of each role) and the tables, and writes design/ofcc.param. It
refuses a sizing that leaves a cascode or a tail out of saturation at 1.08 V, or whose
predicted beta, alpha, gamma, Zt0 or idd misses its limit at any of the 45 points, or whose
predicted idd at tt, 27 C, 1.2 V is over the 65 uA budget, naming the device or the row and
point; a refused sizing leaves the parameter file as it was. `canvey
size --bias` sizes the bias as well: the length of the rppd's two bars for the unit current at
tt, 27 C, 1.2 V, and prints Iref at each corner and temperature (from the tables and from the
bias equation of Bias: sizing, benches and figures), its move over 1.08..1.32 V and the start-up branch's
current at the operating point, refusing a move over 2.5 % or a start-up current over 1 % of
Iref; without --bias the rppd's length is carried over from design/ofcc.param. `canvey size
--ia` sizes the instrumentation amplifier's resistors (the [ia] targets: R1 from its mismatch
share, R2 from the budget, R3 and RF3) and writes them into design/ofcc.param; without --ia they
are carried over. `canvey predict [--corner C --temp T --vdd V | --all]` prints the predicted
operating point of every device, T, beta, alpha, gamma, Zt0, the errors 1 - beta and 1 -
alpha, the supply current by branch and their sum beside the 65 uA budget, and Cz from an
ngspice C-V of one of its gates (benches/cz_cv.sp); a corner, temperature or supply outside the
specification's (its five corners, -40, 27 and 125 C, 1.08 to 1.32 V) stops it with the allowed
values. `canvey size`, `canvey predict` and `canvey predict-check` first read all 18 tables in
full and stop on a missing, truncated or garbled one, and `canvey size` stops on an unknown key
in design/targets.toml (naming the nearest known one), on a unit current other than the one the
carried rppd was sized for, and on a parameter file it cannot write, before any long work and
leaving the file as it was. `canvey predict --ia [--all]` prints each term of the
amplifier's common-mode error (The instrumentation amplifier and its CMRR, section The equation) at tt, 27 C, 1.08 V (with --all at
every corner and temperature), the predicted CMRR nominal and at 3 sigma, the X buffer's offset
(systematic, and one sigma from the kit's mismatch with each device's share) with the offset
current through R2 that it gives, and the fault half_w_input. doc/cmrr.md describes the amplifier, its bench and these figures.

The cmrr row runs bench ia on 40 mismatch samples. Each sample also takes a 0.1 uA step into
X1 in transient, and the project's row ia_settle holds ZP3's peak to peak from 1.5 to 2 us after
it to a tenth of the step (`settle_pct`); a sample over it prints no `cmrr_db`, so it fails the
cmrr row too. Beside it the bench prints `ad_peak_db`, the peaking of Ad from 100 kHz to
100 MHz. `make ia-report` (`canvey ia-runs`) prints each sample of the last sign-off run with
its measured terms and settling figures, names the worst sample's largest term and lists the
samples that have not settled; `make test` runs it after `make signoff`. It then prints each sample's offsets
(the DC current through R2, `ios_ua`, and each follower's offset), its W stages' output
currents and gains beside its CMRR, names each sample whose W stage has left its idle point
(an output device under a tenth of its idle current, or a W follower's gain under 0.99 of its
idle gain) and fits `t_rest` against `ios_ua`. The idle point is bench ia's nominal run on the
extracted cell, which `make ia-idle` writes to build/ia-idle (some 2 CPU minutes) and
`make ia-report` runs first. `make cmrr-plot` draws doc/cmrr_hist.png from the same samples,
and `make ia-corners` runs the amplifier nominally at every corner, supply and temperature on
the extracted cell (information, not a row). The app bench prints the cell's offset `vos_mv`
(Vx - Vy) at each of its points.

The rows linear_w_ua, linear_x_ua and precision_w_ua run bench range at 1.08 V, every corner
and -40, 27 and 125 C: the load current that W and X carry, sourced and sunk, while beta,
alpha, gamma and Zt stay within the datasheet, and the load at W over which the amplifier's
error terms and the W stage's output devices hold. doc/range.md defines every figure of the
bench, the steps and where a range ends, and gives the last runs.

`make predict-check` (`canvey predict-check`) runs benches/predict_op.sp, predict_zt.sp and
predict_t.sp with ngspice on build/netlist/ofcc.spice at tt, ff and ss (27 C, 1.2 V; one folder
a run under build/predict-check) and prints, a table a corner, canvey.predict's ID and gm of
every MOS device and its beta, alpha, gamma, Zt0, 1 - beta, 1 - alpha and T (at 1 Hz and 1 kHz)
beside ngspice's. It fails with 'prediction outside 20%' where an ID, a gm, beta, alpha, gamma,
Zt0 or T at 1 kHz is further off; 1 - beta and 1 - alpha are held to 5e-4 absolute, and a miss is printed as
'predict-errors miss' without failing; a device under 10 nA both predicted and simulated (the
start-up branch, running) has its ID compared too, a miss printed as 'predict-leakage miss'
without failing (signoff/pending); a gate capacitor (Cz and the Miller capacitors) is
not predicted, and its drain current at or over 10 nA fails as 'capacitor conducts'; T at 1 Hz
is printed only.

`make loop-gain` measures T, the loop gain of the Y-to-X follower, at tt, 27 C, 1.08 V on the
schematic (benches/loop_gain.sp): the X buffer's inverting input is cut from X and fed back
through 1 GH, so the loop keeps its operating point and is open at AC. It prints T at 1 kHz in
dB and degrees, T at 1 Hz, the unity-gain frequency and the phase margin with the app bench's
loads, and the unity-gain frequency and phase margin in the amplifier's first stage, where R1
joins W to X and nothing else loads X (`f_unity_stage_hz`, `pm_stage_deg`).

`canvey nodeset --corner C --temp T --vdd V --netlist FILE --out FILE` writes the .nodeset
lines of the bias bench at one point: the predicted voltage of every inner net of the cell,
with IBM at 0.6 V, named as the netlist names it (the schematic's paths, or an extraction's
flat names, where a net the extraction does not name is left out). benches/bias.sh runs it
at 1.08 V for each of signoff's runs of bench bias, so `make signoff` makes the tables first
where they are missing. Bias: sizing, benches and figures (section The bias bench's operating
point) gives its figures.

`canvey margins [--values FILE] [--limits FILE ...]` prints each binding row's worst value,
its point and its margin as a share of the band, from a run's spec/values.csv (default the
committed one). It counts each row's points against the specification's grid (the corners
times the row's supplies and temperatures, times the samples of a mismatch row) and reports
'not measured (N of M points)' where a point is absent or measured nothing; a point off the
grid, or given twice, stops it. It exits 1 where a row misses or is not measured. doc/margins.md
holds its table for the committed run, with the supply current by branch and the area.

`bash .ci/run` is what CI runs: it installs a venv in build/venv from pyproject.toml, builds
the tables, runs `make test` and prints the minutes of each part.

## The verdict

The last line of `signoff run` is the verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that fails is listed, with its reason, in
signoff/pending; `make signoff` passes on PASS or OPEN and fails on anything else.

## Repository

    README.md  Makefile  pyproject.toml  .ci/run (what CI runs)  .gitignore
    canvey/        the Python package, run as `canvey` or `python -m canvey` (cli.py):
                   tables.py (`canvey tables`: build, check, load, lookups), sizing.py (`canvey
                   size`), predict.py (Kit and the tables' lookups, the devices, the cell's
                   operating point and small-signal figures), bias.py (the bias's equation,
                   prediction and sizing) and ia.py (the cell's small-signal network, the
                   instrumentation amplifier's terms and resistors), both on predict.py;
                   cell.py (`canvey predict`: the whole cell's prediction and figures and the
                   amplifier's, above the three, which never import it), ia_runs.py (`canvey
                   ia-runs`), predict_check.py (`canvey predict-check`), margins.py (`canvey
                   margins`), nodeset.py (`canvey nodeset`), params.py (reads
                   design/ofcc.param)
    design/        targets.toml (what the designer sets), ofcc.param (every size, from `canvey
                   size`), xschemrc, ofcc.sch and ofcc.sym (the cell), ofcc_core, ofcc_buf and
                   ofcc_bias (.sch and .sym, its parts)
    benches/       app.sch zt.sch step.sch bias.sch startup.sch ia.sch range.sch (ngspice benches
                   drawn in xschem), bias.sh (bench bias as signoff runs it, with the nodesets of
                   `canvey nodeset`), ofcc_nodeset.sym and ia_nodeset.sym (the other benches'
                   starting guesses),
                   sweep.sp (the tables' device sweep), predict_op.sp predict_zt.sp
                   predict_t.sp (predict-check's decks), cz_cv.sp (one gate of Cz, for canvey
                   size), loop_gain.sp (`make loop-gain`)
    layout/        ofcc.tcl and lib.tcl (Magic, run in batch), add_extblock.py (KLayout: EXTBlock
                   over each rppd body)
    signoff/       ofcc.toml, ofcc.limits.toml (equal copy of the locked specification), pending
    spec/          table.md and values.csv (written by signoff), README.md (the run they are from)
    doc/           design_review.rst (each fault of the reviews and what covers it), tables.md
                   and tables/ (the gm/ID charts), sizing.md (sizes and predictions), bias.md,
                   cmrr.md and cmrr_hist.png (the instrumentation amplifier and its CMRR),
                   range.md (the current and voltage ranges), margins.md (each row's worst point and margin, supply and area)
    tests/         pytest: one file a part (test_tables, test_cli, test_predict_sizing,
                   test_fast_paths, test_predict_check, test_bias_benches, test_step_pick,
                   test_ia, test_ia_bench, test_ia_runs, test_range_bench, test_layout, test_flow,
                   test_loop_gain, test_margins, test_imports, test_nodeset) and
                   bench_netlist.py (their netlist helpers); fixtures/ (small decks and tables);
                   faults/ (the planted faults' patches)

Everything built goes to build/ and is not committed.
