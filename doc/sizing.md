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
- The output stages have cascode gates of their own, vcno and vcpo. The diodes MBCNO and MBCPO,
  fed by the unit mirrors MD4 and MD5, are sized so that the output devices keep 0.28 V at tt,
  27 C. The copies of the Zt node, ZP and ZN take the same gates at the same current density,
  so each copy's drain sits where its original's does.
- K, the start-up branch's sizes and the compensation gates are the targets' own numbers.
  `canvey size` prints the capacitance of one gate of Cz from an ngspice ac run of
  benches/cz_cv.sp (the gate at 0 V against source, drain and well, as on the Zt node and X)
  and the total of the m_cz gates.
  `canvey size --bias` sizes the rppd's length for the unit current and predicts the bias
  at 15 corner and temperature points (doc/bias.md); without --bias the length is carried
  over from design/ofcc.param.
- Then the sized cell is predicted. At tt, 27 C, 1.08 V every cascode and tail must have VDS
  at least the model's VDSAT, or the sizing is refused with the devices' names. The supply
  current at tt, 27 C, 1.2 V must be at most 65 uA, every branch counted. Every row that the
  predictions cover is predicted at the 45 points, its binding point printed, and a row
  outside its limit refuses the sizing. Nothing is written then.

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

Binding points printed by `canvey size --bias --ia` on commit 510d3e5 (the cell of step 6,
Cz of 20 gates from the Zt node to X):

| row | binding point | predicted | schematic, ngspice |
|---|---|---|---|
| beta | ff_rlo, 125 C, 1.08 V | 0.99910 | |
| alpha | ff_rlo, 125 C, 1.08 V | 1.0031 | |
| gamma | ff_rlo, 125 C, 1.08 V | 1.0144 | |
| Zt0 | ff_rlo, 125 C, 1.08 V | 631 kOhm | 833 kOhm |
| idd | ff_rlo, 125 C, 1.32 V | 116.6 uA | |

The Zt0 column's ngspice figure is benches/predict_zt.sp run once at that point (mos_ff,
res_bcs, 125 C) on the same commit, as predict-check runs its decks. There
the prediction is 24 % low at 1.08 and 1.2 V (1402 against 1861 kOhm) and 19 % low at 1.32 V
(2517 against 3101 kOhm), further off than at 27 C, where predict-check holds it.

## The compensation

Each buffer (design/ofcc_buf.sch) is compensated at the sources of its output-side cascodes:
Cmp runs from the output to f2, the source of MPC2, and Cmn from the output to b2, the source
of MNC2. Both are NMOS gates of w_cm x l_cm, m_cmp and m_cmn of them. Their current enters the
folded stage at a low-impedance node and reaches the class-AB gates through the cascodes, so
neither leaves a path from the output straight back to a gate (cascode compensation).

The X follower must hold its phase margin with nothing but capacitance on X. In a
transimpedance stage, OFCC1 and OFCC2 of the amplifier, R1 joins W to X and nothing else loads
X. W follows X through Cz and the W buffer, so R1 carries next to no current, and X carries
R1's body capacitance (some 1 pF at each end of the 74.2 x 285.2 um bar) and, through Cz, the
Zt node's. Up to commit 6cfbc19 Cmp ran from the output to gp, the PMOS output's gate, with one
gate of Cmp and two of Cmn, 4 x 4 um each. The follower then kept 71.3 degrees with the app
bench's 1 kOhm from X to mid-rail but 5.7 degrees in the first stage, and on the extracted
cell the amplifier rang at 22 to 24 MHz after a small step, growing in one sample of the cmrr
row's draw (The instrumentation amplifier and its CMRR, section Settling).

`make loop-gain` on the schematic at tt, 27 C, 1.08 V (commit 34e3075, with the first row on
the netlist of commit 6cfbc19 and the others on its own netlist with the sizes edited in):

| Cmp | Cmn | gate | T at 1 kHz | app bench: unity, margin | first stage: unity, margin |
|---|---|---|---|---|---|
| 1 gate on gp | 2 gates | 4 x 4 um | 91.94 dB | 10.7 MHz, 71.3 deg | 31.7 MHz, 5.7 deg |
| 1 gate on f2 | 4 gates | 4 x 4 um | 85.49 dB | 10.7 MHz, 72.6 deg | 25.8 MHz, 52.7 deg |
| 2 gates on f2 | 4 gates | 4 x 4 um | 84.27 dB | 9.26 MHz, 71.2 deg | 19.5 MHz, 59.3 deg |
| 2 gates on f2 | 4 gates | 5 x 4 um | 82.34 dB | 7.97 MHz, 73.7 deg | 15.9 MHz, 68.2 deg |
| 2 gates on f2 | 4 gates | 6 x 4 um | 80.73 dB | 6.96 MHz, 75.7 deg | 13.3 MHz, 75.1 deg |

With cascode compensation the loop falls at one slope from some 200 Hz to its crossover, so
T at 1 kHz is close to the unity-gain frequency over 1 kHz, and each gate that buys phase
margin in the first stage costs loop gain. The amplifier's budget asks T of at least 80 dB at
1 kHz (1/(1 + T3) within 1e-4). The cell draws the fourth row: two gates of Cmp and four of
Cmn, 5 x 4 um, which fit the rows as placed and add 188 um2 (18890 um2). The slower X buffer
takes the stretch row bw from 5.26 to 4.60 MHz at its worst point (ss_rhi, -40 C, 1.08 V;
`bash .ci/run` on fresh clones of commits d1e9979 and 5562a50).

The extracted cell keeps less margin than the schematic. The X buffer's net gpx runs from the
PMOS rows down to MFL in the first NMOS row beside vabn, the class-AB bias line: the extraction
holds 28.7 fF between the two and 27.2 fF between vabn and X, where that of commit 6cfbc19
held none and 10.3 fF. With cascode compensation the capacitance of gpx and gnx sets the
follower's second pole. An ngspice deck of the
app bench's set-up on the extracted cell of commit 34e3075, its X buffer's input cut as `make
loop-gain` cuts it (not committed), read 48.4 degrees at ss_rhi, -40 C, 1.08 V, against 62.5
degrees on the extraction of commit 6cfbc19, and 69.5 degrees with the extracted capacitors
of gpx and gnx left out. The same deck in the first stage's set-up read 56.3 degrees at tt,
27 C and 38.5 degrees at ss_rhi, 125 C, 1.08 V, where the extraction of commit 6cfbc19 read
3.2 and -8.2 degrees. The step bench's worst overshoot rose with it (section The overshoot
row, attempt 5).

## The overshoot row

Cz closes the W-X loop, a current-feedback loop through RF whose crossover is about
k / (2 pi Cz RF), with k = m_zt / m_out = 1/4. It is drawn as PMOS gates from the Zt node to
X in an NWell of their own on X, so that it carries no common-mode current in the amplifier
(The instrumentation amplifier and its CMRR, section The equation). With about 0 V across
it, a 20 x 20 um gate sits near flat band at 0.93 pF (tt, 27 C), against some 4.4 pF for the
same gate from the Zt node to VDD, where it sat in inversion before step 6.

The step bench's figure is the overshoot of the rising edge of a 10 mV step at Y. Smaller
steps and the falling edge ring more. Measured at X on the
extracted cell of commit 34e3075 with the step bench's wiring (Y from the step source on VMID,
RF = 1 kOhm from W to X, 1 kOhm from X to VMID, ZP and ZN at VMID), Y stepped up at 1 us and
back at 21 us, steps of at most 10 ns (ngspice decks made from the sign-off's step decks, not
committed):

| point | step | rising edge | falling edge |
|---|---|---|---|
| ss_rhi, -40 C, 1.08 V | 1 mV | 23.9 % | 30.0 % |
| ss_rhi, -40 C, 1.2 V | 1 mV | 22.7 % | 28.5 % |
| ff_rhi, -40 C, 1.32 V | 1 mV | 19.7 % | 23.5 % |
| ss_rhi, -40 C, 1.08 V | 10 mV | 17.3 % | 31.2 % |
| tt, 27 C, 1.2 V | 10 mV | 11.4 % | 33.6 % |

So a 1 mV step overshoots by more than 20 % on both edges at ss_rhi, -40 C (1.08 and 1.2 V)
and on its falling edge at ff_rhi, -40 C, 1.32 V, and the falling edge of the 10 mV step by
more than 20 % already at tt, 27 C. The customer's requirements set no overshoot or settling
limit, every step above settled, and the step bench's cases settle at all 45 points, so the
design stands, but the overshoot row's margin is that of one edge of one step.

The step bench holds RF at 1 and 10 kOhm, and the datasheet supports RF from 1 to 10 kOhm.
The W-X loop's crossover is about k / (2 pi Cz RF), so a smaller RF leaves it less phase
margin. With a 1 mV step in the same decks, RF = 500 Ohm at ss_rhi, -40 C, 1.08 V overshot by
44.1 % at X and 58.9 % at W and settled within 8 us; with RF = 250 Ohm there X oscillated
from the step on, 13.7 mV peak to peak to the end of the run, and at tt, 27 C, 1.2 V it
overshot by 51.9 % at X and 74.9 % at W. A smaller RF than 1 kOhm, or a wire, is therefore
not a supported use.

Gate counts on the schematic of commit 3f170de (Miller caps Cmp 2 and Cmn 4 gates), step
bench at ss_rhi, -40 C, 1.08 V, `signoff sim signoff/ofcc.toml step --schematic`:

| Cz gates | 8 | 12 | 16 | 20 | 24 |
|---|---|---|---|---|---|
| worst case there | 53.0 % | 30.4 % | 16.6 % | 13.98 % | 11.6 % |

Twenty gates were drawn (five rows of four, 19465 um2). Four attempts after extraction
(`signoff sim signoff/ofcc.toml step` over the 45 points, or the spec stage of `signoff run`):

| attempt | cell | worst overshoot |
|---|---|---|
| 1 | Cz 20 gates, Cmp 2, Cmn 4 gates (commit ff22fd7, spec stage) | 25.73 % at ff_rhi, 27 C, 1.32 V, 3 of 45 over 20 % |
| 2 | as 1 with five output units (k = 1/5), working copy | 14.10 % on the schematic (ff_rhi, 125 C, 1.32 V), but the amplifier's nominal CMRR fell to 69.48 dB after extraction |
| 3 | Cz 20 gates, Cmp 1, Cmn 2 gates (commit 18b1a37) | 14.95 % at ss_rhi, -40 C, 1.08 V |
| 4 | as 3 with Cz redrawn in one NWell (commit 67f47fe) | 15.22 % at ss_rhi, -40 C, 1.08 V |
| 5 | as 4 with cascode compensation, Cmp 2 and Cmn 4 gates of 5 x 4 um (commit 34e3075) | 17.73 % at ss_rhi, -40 C, 1.2 V |

In attempt 1 the worst case is i1k at W (1 uA into X, RF = 1 kOhm), and it grows with the
supply at ff_rhi (12.0, 16.6 and 25.7 % at 1.08, 1.2 and 1.32 V, 27 C). There the class-AB
current of the output stages rises by 21 % from 1.08 to 1.32 V (4.15 to 5.04 uA in the W
stage's NMOS output at 27 C, schematic op), because the pair's tail current grows with its
drain voltage and the fold current, the tops' current less half the tail's, falls.
Five output units lower k and the crossover, but raise the output stages' conductance in
the amplifier's common-mode error with them (section Predicted against ngspice below, and
The instrumentation amplifier and its CMRR). Halving the buffers' Miller caps makes both
buffers faster, so the W-X loop keeps its phase: on the schematic one Cmp gate took the
worst of the 45 points from 23.4 to 11.7 %, and with Cmn at two gates 9.9 %. The buffers'
loop gain at 1 kHz rose with it, from 86.8 to 91.9 dB (`make loop-gain`).

Tried on the schematic of attempt 1 and not kept, each at the 12 points of ff_rhi and
ss_rhi at 1.08 and 1.32 V: a resistor of 1 or 2 kOhm in series with Cz (worst 18.0 and
17.8 %, at ff_rhi, 125 C, 1.32 V in case y1k at X), a tail of 4 or 8 um (19.4 and 18.4 %)
and output devices of 1 um (32.4 %). With five output units and a tail of 4 um one of the
45 points read 79 %.

With 16 gates (four rows) attempt 3 reads 18.98 % at ss_rhi, -40 C, 1.2 V after extraction
in 17454 um2. Twenty gates keep the row's margin at the cost of area (19662 um2).

Attempt 4 changes the wiring only: the same schematic, with Cz's 20 gates as one block of
five rows in one NWell and ring (Margins, section Area). Attempt 3's layout, at commit
18ca831 (whose layout and schematic are those of 18b1a37), read 14.97 % at the same point
when extracted and run the same way beside it (`signoff sim signoff/ofcc.toml step -j 3`),
so the redraw raises the worst by 0.25 points. Of the 45 points, 40 rose, by 0.14 points on
average and by 0.38 at most (ss_rhi, -40 C, 1.32 V), and the worst case is still y1k at X.
In the extracted netlists (their capacitors summed by net) the Zt node carries 72 fF of
wiring capacitance to nets other than X, where it carried 103 fF, and 882 fF to X, where it
carried 874 fF.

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
23.05 % at ss_rhi, -40 C, 1.08 V. On the schematic at tt, 27 C, 1.2 V it read 8.2371 %
against 8.2388 %; tests/test_step_pick.py runs the bench both ways and holds the two within
0.1 % (5.4803 against 5.4801 % on the cell of commit 18b1a37).

What did not pay:

| change | at ss_rhi, -40 C, 1.08 V (extracted) |
|---|---|
| ngspice's KLU solver | case y1k took 57 s against 19 s, the factor time 44 s against 15 s |
| chgtol at its default | 23.29 % against 23.05 %, over the 0.1 % that the row allows |
| gear integration at the default trtol | 23.76 % |
| capacitance-only extraction | 11 times faster, but alpha, gamma and their RF = 10 kOhm rows moved by 0.0007 to 0.0025, over the 0.0003 that 0.5 % of their band allows, since the wires in the mirrors' sources set part of the copy error |
| steps of at most 2 or 4 us | 31 and 32 CPU seconds, with a settling window of two or one points |

## Predicted against ngspice (D7, D13)

`make predict-check` on commit 510d3e5, schematic netlist, 27 C, 1.2 V, res typ: all 430 gated
values within 20 %, the largest error 18.7 % (Zt0 at ff). No predict-errors miss. Eight
predict-leakage misses, on the start-up devices MS1, MS2 and MS3, which run at fA to pA
(signoff/pending, canvey:predict-leakage). The bias branches of the output cascodes (MD4,
MBCNO, MD5, MBCPO) are within 4.3 %.

| corner | Zt0 kOhm pred / sim | T at 1 Hz pred / sim | T at 1 kHz pred / sim | 1 - beta pred / sim | 1 - alpha pred / sim | idd uA pred / sim |
|---|---|---|---|---|---|---|
| tt | 6422 / 7484 | 70 110 / 74 480 | 20 530 / 19 840 | 1.7e-5 / -8.1e-5 | -3.1e-4 / -2.7e-4 | 54.3 / 55.4 |
| ff | 5236 / 6443 | 20 660 / 21 580 | 14 240 / 14 140 | 5.0e-5 / -8.8e-5 | -3.7e-4 / -3.1e-4 | 59.5 / 60.3 |
| ss | 8005 / 8788 | 193 900 / 208 700 | 22 390 / 21 390 | 1.1e-5 / -7.7e-5 | -2.5e-4 / -2.3e-4 | 49.7 / 50.7 |

T is the X follower's loop gain with the X buffer's inverting input held at AC
(benches/predict_t.sp), and the prediction takes it from the cell's small-signal network,
the one that `canvey predict --ia` solves. T at 1 kHz is gated, T at 1 Hz is printed only.
Two effects set T and a formula that treats the class-AB gates as one node misses both. The
NMOS output's gate gn hangs on the source of the floating class-AB device MFL, so it moves
about 1/26 as much as gp (tt, 1.2 V). At 1 Hz the gate leakage of the Miller capacitors XCMP
and XCMN, from X back into the first stage, lowers T from 4.3e5 to 7.0e4 at tt and from
3.1e5 to 2.1e4 at ff. At 1 kHz their capacitance rules and the leakage moves T by 2.5 %.
Such a formula predicted 2.56e5 at tt. 1 - beta in ngspice is negative and about 1e-4, a term
the prediction does not hold (the real part of 1/(1 + T) alone is 1e-5).

The amplifier's budget asks T of at least 80 dB at 1 kHz, tt, 27 C, 1.08 V. There
benches/predict_t.sp gives 21 780 (86.8 dB) and the prediction 23 200 (+6.5 %);
tests/test_predict_check.py holds both.

The supply current branch by branch at tt, 27 C, 1.2 V (`canvey predict` on commit 4de4a9e
against an op of bench app, tests/test_predict_sizing.py). The branches are the devices
whose source is at VDD, and a device at VDD in no branch stops the prediction. The budget is
65 uA.

| branch | devices | predicted uA | ngspice uA |
|---|---|---|---|
| bias core | MB3, MB4 | 2.18 | 2.21 |
| cascode bias vcn, vcp | MD1, MBCP | 2.27 | 2.28 |
| output cascode bias vcno, vcpo | MD4, MBCPO | 2.25 | 2.27 |
| class-AB bias | MD3 | 2.17 | 2.19 |
| X stage, first stage | MTOP1, MTOP2 | 12.72 | 12.83 |
| X stage, output | MOP | 4.20 | 4.33 |
| Zt node copy | MZP | 1.05 | 1.08 |
| W stage, first stage | MTOP1, MTOP2 | 12.72 | 12.83 |
| W stage, output | MOP | 4.20 | 4.43 |
| ZP copy | MPP | 4.20 | 4.43 |
| ZN branches | MQP, MQPM, MNPO | 6.33 | 6.53 |
| sum | | 54.28 | 55.41 |

Cz's gate at 0 V from the Zt node to X, one 20 x 20 um gate, from `canvey predict --corner C
--temp T` on commit 510d3e5 (benches/cz_cv.sp at the point's MOS corner):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 0.905 pF, 8.2 pS | 0.932 pF, 14.8 pS | 0.989 pF, 32.8 pS |
| ff | 0.911 pF, 33.6 pS | 0.939 pF, 61.4 pS | 1.010 pF, 150 pS |
| ss | 0.900 pF, 1.9 pS | 0.926 pF, 3.6 pS | 0.977 pF, 7.5 pS |

A transient of the same gate (a 20 mV ramp in 1 us) gives 0.932 pF at tt, 27 C, and
tests/test_predict_sizing.py holds the two within 5 %.

What the predictor models: every branch current from the tables at the node voltages it
solves branch by branch; devices longer than 5 um as 5 um devices of width W x 5 / L; devices
narrower than 0.5 um (the start-up injector MS1, the output devices, MBCNO) with a width
factor from one ngspice op of the device beside a 2 um one; Cz's capacitance and gate
conductance from the ngspice run above. Cz's conductance goes to X, which holds still while
Zt0 is measured, so it counts in Zt0, but at 0.3 nS (tt, 27 C) against the Zt node's own
39 nS it no longer sets it.
