# Bias: sizing, benches and figures

The bias of cell ofcc (design/ofcc_bias.sch) is a beta multiplier: MB1 and MB2 (K = 4 units
of MB1) under the PMOS mirror MB3, MB4, the rppd in MB2's source as two bars in series (RB1,
RB2), MB2 cascoded by MB2C so that its drain's move with VDD does not reach it (D14). vcn,
vcp and vabn come from unit copies into long diodes; IBM is a cascoded copy. With the rppd R
in the source of the wide device, the current is

    Iref = 2 / (uCox (W/L) R^2) (1 - 1/sqrt(K))^2

with uCox W/L that of MB1, so Iref moves with 1/R^2 over the resistor corners (rlo, rhi) and
with mobility over temperature. The start-up branch must leave no static current above 1 % of
Iref at the operating point, and the IBM copy's move over 1.08 to 1.32 V must stay under 5 %
(the sizer aims at 2.5 %).

## Start-up

MS3 has its source on vcp and its gate on vcn. While the core is off, vcp sits near VDD and
vcn near VSS, MS3 conducts and pulls st up; MS1 (gate st, 0.15 x 10 um) then pulls vbp to
VSS and the core starts. Running, MS2 (a unit mirror on vbn) holds st near VSS and MS3's VSG
is vcp - vcn. At ff_rhi, -40 C, 1.32 V, in an ngspice op of the bias bench on the schematic
(tests/test_predict_sizing.py), MS3 carries 0.34 % of the current into IBM, against the 1 %
allowed.

What was tried before commit 8d0f2b4, each on the schematic in the working copy (ngspice op
at 30 points, and the startup bench at 15 points):

| MS3 | its current at the op, worst | start-up |
|---|---|---|
| gate VSS, source VDD, 0.15 x 20 um (the first cut) | 71 % of Iref (ff_rhi, -40 C, 1.32 V) | every point |
| gate vabn, source vbp, 0.15 x 20 um | 0.1 % | stuck at ss, -40 C: vcn stays at 0.16 V and MB2C with it |
| gate vcn, source vbp, 0.15 x 20 um | 0.94 % | at the three -40 C points run (tt, ss_rlo, ss_rhi), slowly |
| gate vabn, source VDD, 0.15 x 20 um | 11 % | not run |
| gate vcn, source vcp, 0.5 x 4 um, MS1 to VSS (kept) | 0.35 % | every point |

MS1 first ran from vbp to vbn (as in the first cut); with MS3 on vcp, st can rise only to
about VDD - 0.28 V, and MS1 then needed vbn + VT of gate drive: the 1 ms ramp started late
and stopped with 'timestep too small'. From vbp to VSS it needs VT only; 0.65 x 2 um leaked
17 nA at VGS = 0 (ff_rhi, 125 C, 1.32 V, 0.9 % of Iref), so MS1 is 0.15 x 10 um.

## `canvey size --bias`

It sizes the length of each rppd bar for the unit current (1.1 uA at tt, 27 C, 1.2 V): the
resistance from the multiplier's on-state in the tables, the length from two ngspice ops of
the rppd (R = a + b L), checked with a third. Then, at each corner and temperature, it
prints Iref at 1.2 V from the tables and from the equation above (with MB1's square-law
uCox W/L = gm^2 / (2 ID)), the IBM copy at 0.6 V, its move over 1.08..1.32 V
and the start-up current at the operating point; a move over 2.5 % or a start-up current over
1 % refuses the sizing. With K = 3 it refused: 2.53 % at ss_rlo, -40 C. With K = 4
(commit 8d0f2b4, `canvey size --bias`): two bars of 0.5 x 69.34 um, 70.7 kOhm at tt, 27 C;
move at most 1.93 % (ss_rlo, -40 C); start-up at most 0.097 % (ff_rhi, 125 C).

design/ofcc.param records in a comment line the unit current that its rppd was sized for.
`canvey size` without --bias carries the rppd over and stops, before any long work, where the
targets' unit_current_ua differs from that record or the record is missing, since the carried
rppd would set another current: the bias must be resized with `canvey size --bias`.

## Benches

- benches/bias.sch: IBM held at 0.6 V, the rest as in the app bench with VMID = VDD/2; DC
  sweep of VDD from 1.08 to 1.32 V in 10 mV; prints `ibias_ua` (at 1.2 V) and
  `ibias_dev_pct` (the largest move against 1.2 V). A sweep that does not start at 1.08 V
  and end at 1.32 V, in 25 points with 1.2 V among them, gives no figure. signoff runs it
  as a script bench, benches/bias.sh, with its op started from `canvey nodeset` at each
  point (section The bias bench's operating point). ngspice's rshunt puts 10 TOhm from
  every node to ground. The cell of the fault rppd_short has only its ports named (signoff
  names the extracted nets from LVS, which the short fails), so the nodesets miss and the
  op at 1.08 V starts from zero. Without rshunt it found no operating point at ss_rhi,
  -40 C. With 100 TOhm (commits 2d027dc to this change) one extraction in some 80 still
  failed at ss, -40 C: gmin stepping, true gmin stepping and source stepping failed, and
  ngspice's transient op ran some 10 minutes before 'timestep too small' (the fault's run in
  the 2-core .ci/run of commit f27c3a5, and run 33 of `signoff sim signoff/ofcc.toml bias
  --corner ss_rlo,ss_rhi --at temp=-40` repeated on the faulted copy, each run extracting
  anew). On a copy of that failing deck, 10 and 1 TOhm let dynamic gmin stepping finish
  (14 s and 10 s, ibias_dev_pct 28.1803 as on the other extractions), gmin = 1e-15 did
  not, and a transient op that ramps the supplies (optran with a 20 us ramp) ran over
  8 minutes. On the clean cell 10 TOhm moves no point of ibias_dev by more than 4e-4 of a
  percentage point against spec/values.csv as committed in 7cbcceb.
- benches/startup.sch: the reference is an op at 1.08 V with the on-state's nodesets; VDD then
  ramps from 0 in 1 us and, after reset, in 1 ms; prints the three currents and
  `ibias_ratio`, the ratio further from 1. The run is void under 0.34 uA of reference (D1).
  It runs with ngspice's KLU solver, on the extracted cell some 5 times faster than the
  default with the same figure, and with Gear integration: in the `.ci/run` of commit
  ceed895 (Cz in one NWell) the fault startup_removed's 1 ms ramp at tt, -40 C stopped with
  'timestep too small' at 1.008 ms on the X buffer's output node, so signoff counted an error
  and not a catch, though 6 of the 15 points failed the row. On a copy of that deck Gear
  finished (109 s, ratio 1.18e-4), while rshunt of 10 TOhm and of 1 GOhm still stopped; the
  clean cell reads a ratio of 1 with Gear at tt, ss_rhi and ff_rhi, -40 C, as before
  (`signoff sim signoff/ofcc.toml startup --corner tt,ss_rhi,ff_rhi --at temp=-40`). In the
  `.ci/run` of commit d1e9979, with Gear, the fault's deck at tt, -40 C stopped at the same
  time on another extraction; on copies of both decks chgtol of 1e-16 (the default is 1e-14)
  finished with the ratio 1.18e-4, while gmin of 1e-10 and abstol of 1e-10 did not, and the
  clean cell's decks at tt and ss_rhi, -40 C read 1 with it.
  In the project's CI run of commit 152e004 the fault's deck at tt, -40 C stopped once more at
  1.008 ms, on the extraction that a fresh clone's `.ci/run` made here and finished. There the
  faulted cell turns on by itself 6 to 9 us after the 1 ms ramp ends (the current into IBM
  goes from 3 nA to 0.69 uA), and whether second-order Gear gets through depends on the last
  digits: on copies of that deck with the temperature moved by 0.003 to 0.1 K, 3 of 8 stopped,
  the same 3 with itl4 of 100, and 5 of 8 with rshunt of 10 TOhm. Backward Euler (Gear with
  maxord 1) finished all 8 with the ratio 1.18e-4. It then finished every faulted deck tried
  on the three extractions at hand (the `.ci/run`s of commits ceed895, d1e9979 and 152e004):
  the 15 points of 152e004 at their temperature and 0.003 K above, tt and ss_rhi, -40 C of
  d1e9979 and tt, -40 C of ceed895 at four temperatures each (-40, -39.997, -40.003, -39.99 C),
  each with the ratio that run's sign-off read where it had one. With the options of its own
  sign-off (second-order Gear without chgtol), 2 of 3 of d1e9979's decks at tt, -40 C stopped.
  The clean cell's 15 decks of 152e004 read 1 to 1.00008 with maxord 1, as in that sign-off.
  A run takes 90 to 130 s, as before.
- Their own measurements are tested on fixtures in tests/test_bias_benches.py (the worse
  ratio and the larger move in both orders, the void floor from both sides, the sweep's
  count and each of its ends, a missing and a garbled deck). tests/test_nodeset.py tests
  `canvey nodeset` and benches/bias.sh.

The start-up bench's void floor of 0.34 uA is half the smallest bias current that `canvey
predict` gave at the row's 15 points with the first cut's bias (0.68 uA at ss_rhi, -40 C,
1.08 V, design/ofcc.param of commit 3ad57e8). With the bias of `canvey size --bias` (commit
8d0f2b4) the smallest predicted is 0.62 uA in MB1 and 0.53 uA in the IBM copy that the bench
reads (ss_rhi, -40 C, 1.08 V). The floor is now 64 % of the latter, stricter than half, and
the extracted cell reads 0.55 uA there (the bench's note of commit 2d027dc).

The bench's longest time steps were found on the schematic, where a longer step stopped
ngspice with 'timestep too small':

| ramp | longest step | result | cell |
|---|---|---|---|
| 1 ms | 2 us | stopped at ss_rhi, -40 C near 0.63 V of supply, as the bias came on | as in commit 16d630f |
| 1 us | 50 ns | stopped at ss_rlo, -40 C | as in commit 16d630f |
| 1 ms | 0.2 us | stopped at xdut.x1.xbx.tail at 0.35 to 0.87 V of supply, at 1 to 3 of the 15 points at 1.08 V, the points changing with the start-up's sizes | MS3 on vcp and vcn, commit 8d0f2b4 |
| 1 ms | 0.1 us (kept) | no stop in the four sizings tried | MS3 on vcp and vcn, commit 8d0f2b4 |

The 1 us ramp keeps steps of at most 10 ns.

The bench runs with ngspice's KLU solver (commit 93a6c26). On the extracted cell at ss_rhi,
-40 C (a netlist of 5440 lines) the 1 us ramp took 15 s against 74 s with the default
solver, at the same 2114 time points, and the whole bench 82 s against about 5.5 min, with
ibias_ratio 0.999681 from both. The step bench ran over 8 min with KLU against 73 s without,
so only the start-up bench uses it.

On the extracted cell at ss_rhi, -40 C the run is bound by its longest steps: the 1 us ramp
and the 20 us after it take 2114 points at 10 ns, and the 1 ms ramp 10,208 at 0.1 us, with
no point rejected in either. The bias comes on near 0.597 ms (0.645 V of supply), where the
current into IBM goes from 5 pA to 0.48 uA within some 10 us. With a longest step of 1, 2 or
5 us in the 1 ms ramp ngspice stopped there with 'timestep too small' at the fold node
xdut.x1_xbx_f2, and it did so as well with gear integration, itl4 = 50, rshunt of 100 TOhm
or 1 TOhm, gmin 1e-15, xmu 0.2, abstol 1e-15 (the off state's currents lie under the default
1 pA), abstol with reltol 1e-4 or vntol 0.1 uV, and without KLU (tried on copies of the
sign-off deck of commit eceff61). So the 1 ms ramp keeps 0.1 us. The cell without a start-up
(fault startup_removed) costs no more a run, 69 CPU seconds against 75 for the clean cell
there; its 15 runs take some 17 minutes of CI because signoff runs a fault's points one
after another.

### The bias bench's operating point

For each corner and temperature, benches/bias.sh writes the deck from build/benches/bias.spice
(make netlist) with signoff's header and cell netlist in place of the bench's own models and
copy of the cell, and `canvey nodeset --corner C --temp T --vdd 1.08 --netlist
$SIGNOFF_NETLIST` writes the nodesets that the deck includes. The deck is written before the
nodesets, so that `make signoff-times` counts both. ngspice's log is run.log in the run's
folder.

`canvey nodeset` takes the predicted operating point of `canvey predict` at the point (the
app set-up, which the bias bench shares at DC) and adds MIB's drain ib1 with IBM at 0.6 V
and the rppd's midpoint rbm. It writes all 46 inner nets of the cell, named as the netlist
names them: the schematic's paths (x1.xbx.f2) where the netlist holds the cell's
subcircuits, else the flat names of an extraction (x1_xbx_f2), leaving out nets that the
extraction does not name. Every extraction below named 45 (rbm is not named), and that of
the fault rppd_short named none. The values are plain numbers, because ngspice 45 stops
with '.nodeset syntax error' on an expression for a node that the circuit lacks. Against
ngspice's op of the bench on the schematic at 1.08 V, the worst net is 15 mV off at ss_rhi,
-40 C and 29 mV at ff_rlo, 125 C (tests/test_nodeset.py).

Before this change, the nodesets were those of benches/ofcc_nodeset.sym, an op of the app
bench at ss, 27 C chosen by the supply alone. In a fresh clone's .ci/run of commit 1db3e61
(6 cores), tt, -40 C was reported to fail Newton and every stepping method and to take
ngspice's transient op (3 minutes), and five of the other 14 points needed dynamic gmin
stepping. On the extraction of `signoff sim -j 3 signoff/ofcc.toml bias` at commit 1db3e61
in this working copy, six points needed dynamic gmin stepping (tt, -40 C and five at ss),
and the figures equalled spec/values.csv.

At ngspice's default reltol of 1e-3, the op at 1.08 V, where the largest move lies, kept
up to 8e-5 of its current from wherever Newton started. On that extraction (copies of its
decks with the predicted nodesets in place of the old ones), every op was found by Newton,
but nine points moved, six of them by 3.6e-4 to 6.5e-3 of their value. At ff_rlo, 27 C the
figure read 1.25387 % against 1.26208 %, and the whole difference lay in the sweep's first
point (1.26814 against 1.26803 uA, every later point within 2e-7 of its current). With
reltol 1e-5 the old and the predicted nodesets agree within 2e-5 of the value at all 15
points (1.25327 and 1.25329 % there), and reltol 1e-6 with vntol 1e-9 and abstol 1e-15
gives 1.25327 % from both; reltol 1e-4 left 1.25389 % from the old start. The bench
therefore runs at reltol 1e-5, and every figure moves from the committed one by the error
that the default left in it.

`signoff sim -j 3 signoff/ofcc.toml bias --out build/sim/extN` (extracted cell, commit
985d98f after `make netlist layout`), three times, each run extracting anew (three
different netlists); each point's run.log shows no gmin stepping, source stepping or
transient op:

| corner | temp C | committed % | op before | three runs % | move against committed |
|---|---|---|---|---|---|
| tt | -40 | 1.66899 | gmin stepping | 1.66821 | -0.047 % |
| tt | 27 | 1.38345 | Newton | 1.37635 | -0.513 % |
| tt | 125 | 1.20258 | Newton | 1.20153 | -0.087 % |
| ff_rlo | -40 | 1.49773 | Newton | 1.49674 | -0.066 % |
| ff_rlo | 27 | 1.26208 | Newton | 1.25327 | -0.698 % |
| ff_rlo | 125 | 1.11796 | Newton | 1.11686 | -0.098 % |
| ff_rhi | -40 | 1.47681 | Newton | 1.47448 | -0.158 % |
| ff_rhi | 27 | 1.21470 | Newton | 1.21397 | -0.060 % |
| ff_rhi | 125 | 1.04443 | Newton | 1.04127 | -0.303 % |
| ss_rlo | -40 | 1.90412 | gmin stepping | 1.90316 | -0.050 % |
| ss_rlo | 27 | 1.57342 | gmin stepping | 1.57260 | -0.052 % |
| ss_rlo | 125 | 1.56855 | gmin stepping | 1.56751 | -0.066 % |
| ss_rhi | -40 | 1.91057 | gmin stepping | 1.90962 (1.90961 in one run) | -0.050 % |
| ss_rhi | 27 | 1.52606 | gmin stepping | 1.52529 | -0.050 % |
| ss_rhi | 125 | 1.30728 | Newton | 1.30631 | -0.074 % |

The three runs agree within 1e-5 of the value at every point. Against the run before the
change, `ibias_ua` moved by at most 1e-5 of its value (1.99949 against 1.99951 uA at
ss_rlo, 125 C). The worst point is still
ss_rhi, -40 C, at 1.91 % against the 5 % limit.

The bench's CPU seconds, summed over its 15 runs as `make signoff-times` sums them (deck
written to log written): 178 s before (the extraction above), 72, 82 and 70 s in the three
runs, of which 25 to 30 s are `canvey nodeset` (at most 2.5 s a run).

On a copy of the clone with tests/faults/rppd_short.patch applied and `make layout`,
`signoff sim -j 3 signoff/ofcc.toml bias` (commit 985d98f) gave a figure at all 15 points,
each op from dynamic gmin stepping, since no net is named: 18.93 % (ff, 125 C) to 28.18 %
(ss, -40 C), 13.4 to 27.3 uA into IBM at 1.2 V, so spec:ibias_dev still fails at every
point. Its 15 runs took 317 CPU s, against 318 s for the bench of commit 1db3e61 on the same
faulted copy (the same figures within 0.02 of a percentage point).

## Figures

The figures of this section come from the sign-off run of commit 3a3fe49 (`make signoff` in
a fresh clone, extracted cell, Magic RC).

- ibias_dev: worst 1.91 % at ss_rhi, -40 C (limit 5 %); 1.05 % to 1.91 % over the 15 points.
  The bench at reltol 1e-5 reads 0.05 to 0.7 % of each value lower (section The bias
  bench's operating point).
  Against the run of commit 2d027dc, made before the bench's rshunt, no point moved by more
  than 4e-5 of a percentage point. `canvey size --bias` predicted 1.93 % worst (ss_rlo,
  -40 C; the bench reads 1.90 % there).
- startup: every ratio within 0.99968 (ss_rhi, -40 C) to 1.0001 (ff_rhi, -40 C) (limits
  0.95 and 1.05), the same as in the run of commit 2d027dc.
- startup_removed (the project's own fault) fails spec:startup at 5 of 15 points, with no
  start after one of the ramps (ratios 3.6e-5 to 7.5e-3).
- rppd_short (a strap along both bars, so the whole rppd is shorted) fails spec:ibias_dev at
  all 15 points, each with a figure: 18.9 % (ff, 125 C) to 28.2 % (ss, -40 C), with 13.4 to
  27.3 uA into IBM at 1.2 V. Each operating point came from ngspice's dynamic gmin stepping
  (the run log notes it), since the nodesets name no net of the faulted cell.

Iref at 1.2 V from `canvey size --bias` on commit 8d0f2b4 (MB1 from the tables, the
equation, and the IBM copy at 0.6 V), against the bias bench's `ibias_ua` (the IBM copy,
extracted) in the same sign-off run:

| corner | temp C | Iref tables uA | Iref equation uA | IBM predicted uA | IBM simulated uA | IBM error % |
|---|---|---|---|---|---|---|
| tt | -40 | 0.764 | 0.929 | 0.677 | 0.700 | -3.3 |
| tt | 27 | 1.100 | 1.259 | 1.041 | 1.047 | -0.6 |
| tt | 125 | 1.750 | 1.932 | 1.755 | 1.732 | +1.3 |
| ff_rlo | -40 | 0.933 | 1.054 | 0.857 | 0.875 | -2.1 |
| ff_rlo | 27 | 1.324 | 1.442 | 1.284 | 1.284 | 0.0 |
| ff_rlo | 125 | 2.084 | 2.246 | 2.121 | 2.097 | +1.1 |
| ff_rhi | -40 | 0.688 | 0.769 | 0.624 | 0.641 | -2.7 |
| ff_rhi | 27 | 0.975 | 1.044 | 0.939 | 0.943 | -0.4 |
| ff_rhi | 125 | 1.526 | 1.603 | 1.551 | 1.539 | +0.8 |
| ss_rlo | -40 | 0.864 | 1.137 | 0.750 | 0.780 | -3.8 |
| ss_rlo | 27 | 1.262 | 1.543 | 1.177 | 1.188 | -0.9 |
| ss_rlo | 125 | 2.041 | 2.375 | 2.025 | 1.999 | +1.3 |
| ss_rhi | -40 | 0.633 | 0.831 | 0.538 | 0.560 | -3.9 |
| ss_rhi | 27 | 0.926 | 1.117 | 0.851 | 0.857 | -0.7 |
| ss_rhi | 125 | 1.486 | 1.693 | 1.466 | 1.447 | +1.3 |

The equation reads 5 to 32 % above the tables, most at ss, -40 C, where MB1 is nearest weak
inversion and the square law least holds; at tt, 27 C it is 14 % above (the test holds it
to 20 %).

## Open

Two items of the bias stay on signoff/pending. canvey:predict-leakage covers the start-up
devices, which run at fA to pA, where the tables do not follow ngspice.
canvey:predict-weak-inversion covers the hand formulas of weak inversion, which do not hold
for the multiplier in moderate inversion.
