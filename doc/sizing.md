# Sizing and predictions

`canvey size` turns design/targets.toml and the gm/ID tables (doc/tables.md) into
design/ofcc.param. `canvey predict` and
`make predict-check` say how far the tables' picture of the cell is from ngspice's.

## How a size is made

- Branch currents are whole numbers of the bias current (1.1 uA at tt, 27 C): tail 8, each
  PMOS top 6, fold 2, output stages and the ZP copy 4, the Zt node's copies 1, the class-AB
  bias 2.
- Each role (mirror, cascode, pair, output, class-AB) has a gm/ID, an L and the VDS (and VSB)
  at which the tables are read; W = ID / (ID/W) at tt, 27 C, rounded to 10 nm.
- The cascode bias diodes MBCN and MBCP are sized so that the mirrors under the cascodes keep
  0.23 V (NMOS) and 0.23 V (PMOS) of drain-source voltage at tt, 27 C.
- K, the start-up branch's sizes and the compensation gates are the targets' own numbers.
  `canvey size --bias` sizes the rppd's length for the unit current and predicts the bias
  at 15 corner and temperature points (doc/bias.md); without --bias the length is carried
  over from design/ofcc.param.
- Then the sized cell is predicted. At tt, 27 C, 1.08 V every cascode and tail must have VDS
  at least the model's VDSAT, or the sizing is refused with the devices' names; every row
  that the predictions cover is predicted at the 45 points, its binding point printed, and a
  row outside its limit refuses the sizing. Nothing is written then.

## Why these targets

The first cut's mirrors sat at gm/ID 17.5 (weak inversion, VGS about 0.28 V). A self-biased
cascode over such a mirror has VDS = VGS(mirror) - VDS(mirror): with the 0.235 V that the
first cut left under the cascodes, 0.05 V, out of saturation, and the saturation check of
`canvey size` refused it (x1.xbx.xmnc1, x1.xbx.xmnc2, x1.xmqnc at tt, 27 C, 1.08 V).
Lowering the voltage under the cascodes alone (0.165 to 0.18 V) passed the check but pushed
the ZN mirrors out of saturation at -40 C, and gamma failed at ff_rhi, -40 C, 1.32 V in a
sign-off run of that sizing, which was not committed. Mirrors at gm/ID 12 (VGS about 0.4 V)
open the window: 0.23 V under the cascodes keeps both the mirrors and the cascodes in
saturation. Outputs at gm/ID 14 lift the class-AB gate node, which is the drain of the
fold's cascode.

The stronger inversion raised the multiplier's current. With K = 4 and the first cut's rppd,
`canvey size` on commit 9d1305a predicted idd 170 uA at ff_rlo, 125 C, 1.32 V, so K = 3 was
used there. Since `canvey size --bias` sizes the rppd for the unit current, K is 4 again, for
the move over the supply (doc/bias.md).

Binding points printed by `canvey size --bias` on commit 8d0f2b4:

| row | binding point | predicted |
|---|---|---|
| beta | ff_rlo, 125 C, 1.08 V | 0.99898 |
| alpha | ff_rlo, 125 C, 1.08 V | 1.0012 |
| gamma | ff_rlo, 125 C, 1.08 V | 1.0111 |
| Zt0 | ff_rlo, 125 C, 1.32 V | 375 kOhm |
| idd | ff_rlo, 125 C, 1.32 V | 111.0 uA |

## The overshoot row

The compensation capacitor Cz (PMOS gates from the Zt node to VDD) trades ringing at X
against settling at W. Three gate counts were tried on the sized cell of commit 9d1305a,
which still had the first cut's bias (K = 3, rppd 0.5 x 104 um). Step bench, after
extraction unless marked:

| Cz gates | run | worst overshoot | W in case i10k (1 uA into X, RF = 10 kOhm, 2 kOhm at W) |
|---|---|---|---|
| 12 | sign-off of the working copy, not committed | 12.78 % at ff_rhi, -40 C, 1.2 V over the 34 points measured | not settled within 1 % in the last 4 us at 11 of 45 points, so no figure there |
| 10 | schematic, 4 points | 15.42 % at ss_rhi, -40 C, 1.08 V | not settled at ss_rlo, -40 C, 1.08 V |
| 8 | sign-off of the working copy, table in commit 77fe4b9 | 22.28 % at ss_rhi, -40 C, 1.08 V, 1 of 45 points over 20 % | settled at all 45 points |

With the bias of `canvey size --bias` and the same 8 gates, the row misses at 2 of 45
points, worst at ss_rhi, -40 C, 1.08 V (spec/table.md). It stays on signoff/pending as
ofcc:spec:overshoot.

W settles slowly for the following reason. In case i10k at tt, -40 C, 1.08 V (schematic,
12 gates) the W stage sinks some 5.8 uA, its PMOS output turns off (gpw from 0.62 to 1.04 V),
and its NMOS output, whose drain sits at 0.157 V at the operating point (the cascode bias vcn,
lowered for the self-biased cascodes), needs gnw 46 mV higher. The stage's gain falls, and zt
moves 38 mV for 9.5 mV at W, slowly, through Cz. The first cut held that drain at about
0.25 V. Step 6 gives the output stages a cascode bias of their own and moves Cz between the
Zt node and X (signoff/pending, canvey:copy-cascodes and canvey:cz-to-x).

## Time and tolerances of the step bench

The step bench's run time and tolerances were set on the first-cut cell when the bench was
written (commit 521644b, ngspice on the step bench at tt). At 1.2 V and RF = 10 kOhm, W
settled with a time constant of about 2 us at 27 C, and at -40 C a quarter of its step came
with one of about 10 us. A case therefore runs 40 us after its step, four of the longer time
constants.

With steps of at most 200 ns and ngspice's default truncation error, two overshoots on the
schematic at tt, 27 C, 1.2 V were far from a run with 2 ns steps, because of the
trapezoidal rule's own ringing:

| overshoot | default tolerances, at most 200 ns | 2 ns steps |
|---|---|---|
| X in case y1k | 8.20 % | 7.15 % |
| W in case i1k | 7.90 % | 0 |

With trtol=0.2 and chgtol=1e-18 every overshoot read within 0.02 % (absolute) of the 2 ns
run, in 273 to 306 steps a case. On the second-order responses of
tests/fixtures/step_fixture.spice (1.5 to 37 %) the bench read within 0.2 % (absolute) of the
hand formula.

On the extracted cell most of a run goes into factoring the matrix of its wire resistances
(24 of 30 s in case y1k at ss_rhi, -40 C, 1.08 V), and with steps of at most 200 ns more than
half of a case's 425 time points lay in the settled tail at 200 ns. The bench now takes steps of
at most 1 us, which keep at least five points in the 4 us settling window and cut a run
from 57.5 to 37.8 CPU seconds at that point. At all 45 points of the overshoot row (`signoff
sim signoff/ofcc.toml step` on the extracted cell of commit 20331d1) no overshoot_pct moved by
more than 0.015 % (absolute) from the sign-off run of commit eceff61, and the worst stayed
23.05 % at ss_rhi, -40 C, 1.08 V. On the schematic at tt, 27 C, 1.2 V it reads 8.2371 %
against 8.2388 % (tests/test_step_pick.py holds it to 0.1 %).

What did not pay:

| change | at ss_rhi, -40 C, 1.08 V (extracted) |
|---|---|
| ngspice's KLU solver | case y1k took 57 s against 19 s, the factor time 44 s against 15 s |
| chgtol at its default | 23.29 % against 23.05 %, over the 0.1 % that the row allows |
| gear integration at the default trtol | 23.76 % |
| capacitance-only extraction | 11 times faster, but alpha, gamma and their RF = 10 kOhm rows moved by 0.0007 to 0.0025, over the 0.0003 that 0.5 % of their band allows, since the wires in the mirrors' sources set part of the copy error |
| steps of at most 2 or 4 us | 31 and 32 CPU seconds, with a settling window of two or one points |

## Predicted against ngspice (D7, D13)

`make predict-check` on commit 3a3fe49, schematic netlist, 27 C, 1.2 V, res typ: all 403
gated values within 20 %, the largest error 10.2 % (gm of x1.xmzn at ss). No predict-errors
miss. Eight predict-leakage misses, on the start-up devices MS1, MS2 and MS3, which run at
fA to pA (signoff/pending, canvey:predict-leakage).

| corner | Zt0 kOhm pred / sim | T pred / sim | 1 - beta pred / sim | 1 - alpha pred / sim | idd uA pred / sim |
|---|---|---|---|---|---|
| tt | 1737 / 1808 | 88 880 / 49 320 | 1.4e-5 / -7.4e-5 | -3.0e-4 / -2.7e-4 | 51.3 / 52.6 |
| ff | 736 / 751 | 34 820 / 14 620 | 3.0e-5 / -6.7e-5 | -3.6e-4 / -3.1e-4 | 56.4 / 57.5 |
| ss | 3767 / 3948 | 149 300 / 140 900 | 1.3e-5 / -7.5e-5 | -2.4e-4 / -2.2e-4 | 46.8 / 48.0 |

T is printed, not gated. The prediction takes the X stage's load as the current-feedback
loop leaves it, Zt0 / (1 + RF / 1 kOhm) in parallel with the cascoded output. ngspice's T
(open-loop Vx/Vy at 1 Hz with the buffer's inverting input held at AC) is 1.8 times lower at
tt and 2.4 times lower at ff, where the model is still too simple; at ss the two agree within
6 %. 1 - beta in ngspice is negative and about 1e-4, a term the prediction does not hold
(1/(1 + T) alone is 1e-5). `canvey predict --vdd 1.08` on the same commit gives T = 99.3 dB at
tt, 27 C. The loop gain of 80 dB at 1 kHz that the amplifier's budget asks for is neither
predicted nor measured yet (signoff/pending, canvey:loop-gain).

What the predictor models: every branch current from the tables at the node voltages it
solves branch by branch; devices longer than 5 um as 5 um devices
of width W x 5 / L; devices narrower than 0.5 um (the start-up injector MS1, the output
devices) with a width factor from one ngspice op of the device beside a 2 um one; the gate
leakage of the Zt node's capacitor (`ig_w`), which sets much of Zt0. At tt, 27 C, 1.08 V
`canvey predict --vdd 1.08` (commit 3a3fe49) gives 78 nS of gate leakage against the node's
own 8.69 MOhm, and Zt0 = 2173 kOhm.
