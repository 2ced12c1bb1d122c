# The instrumentation amplifier and its CMRR

The specification's cmrr row asks at least 60 dB of CMRR at 1 kHz in every one of 40
mismatch samples of the thesis's transimpedance instrumentation amplifier ("Realisation of the
OFCC based Instrumentation Amplifier", section 4.2.2), at tt and 1.08 V. The amplifier is three
instances of cell ofcc and six rppd resistors. benches/ia.sch draws it, `canvey size --ia`
sizes its resistors and `canvey predict --ia` predicts its common-mode error term by term.

## Circuit

OFCC1 and OFCC2 are transimpedance stages: the input currents flow into X1 and X2, and R1
from each W back to its X turns them into voltages. OFCC3 subtracts: W2 drives its Y, R2
joins its X to W1, RF3 closes its own W-X loop, and ZP3 drives R3 to mid-rail.
Ad = R1 R3 / R2 (thesis, eq. 32).

| part | from | to | value (design/ofcc.param) |
|---|---|---|---|
| R1a | W1 | X1 | ia_r1 = 1 kOhm, one rppd bar of 74.2 x 285.2 um |
| R1b | W2 | X2 | as R1a |
| R2 | W1 | X3 | ia_r2 = 1 kOhm, 4 x 15.16 um |
| RF3 | W3 | X3 | rf = 1 kOhm, 4 x 15.16 um |
| R3 | ZP3 | VMID | ia_r3 = 5 kOhm, 4 x 76.88 um |

R1a, R1b and RF3 are the RF of their cells, which must be 1 to 10 kOhm, the range that the
benches hold. A smaller RF, or a wire, is not supported: the W-X loop then rings, and at the
slow corner and -40 C it oscillates (Sizing and predictions, section The overshoot row).

| port | OFCC1 | OFCC2 | OFCC3 |
|---|---|---|---|
| Y | VMID | VMID | W2 |
| X | input current, R1a | input current, R1b | R2, RF3 |
| W | R1a, R2 | R1b, Y3 | RF3 |
| ZP | held at VMID by 0 V | held at VMID by 0 V | R3 to VMID (the output) |
| ZN | held at VMID by 0 V | held at VMID by 0 V | held at VMID by 0 V |
| IBM | VSS | VSS | VSS |

VMID is VDD/2. Every resistor is an rppd with the kit's mismatch, so each sample draws its own
R1a and R1b. R1's area sets its share of the error: one bar's relative sigma is 1.54 %um /
sqrt(W L) in the kit (2000 bars in one ngspice deck), 1.06e-4 at 74.2 x 285.2 um, so the pair
difference dR1/R1 has 4.49e-4 at 3 sigma against its 4.5e-4 share. R2 is the least of its
1 to 2 kOhm range because the terms proportional to R2 exceed their shares even there.

## The equation

Under common mode, W1, W2, X3, W3 and OFCC3's Zt node follow the input, and every path from
them to a fixed potential draws a current that reaches ZP3 as the signal does. To first order,
with each term signed,

    Acm/Ad = dR1/R1 + (R1/Zt) dZt/Zt + 1/(1 + T3) + 1/CMRR_pair3 + R2 Ycm_zt3 / k + R2 (g_X3 + g_W3)

The model of `canvey predict --ia` found one more random term that the equation lacks: under
common mode the class-AB quiescent current of OFCC3's output stages changes, and the mismatch
between the Zt node's copies and the ZP copies turns that into signal. It is printed as its
own row, outside the budget.

## Bench

benches/ia.sch prints `cmrr_db`, `ad_kohm` and `ad_err_pct` (abs(Ad / (R1 R3 / R2) - 1) in %,
with the nominal resistors) and, for each sample, the terms it can measure on its own nodes
under common mode, each as a real and an imaginary part:

| figure | term | measured as |
|---|---|---|
| `t_dr1` | dR1/R1 | 2 (R1a - R1b) / (R1a + R1b), each R1 from its voltage and its ammeter's current |
| `t_beta3` | 1 - beta3 = 1/(1 + T3) + 1/CMRR_pair3 | (Vw2 - Vx3) / Vw2 |
| `t_zt` | (R1/Zt) dZt/Zt | Vw2 / R1b - Vw1 / R1a, each stage's W over its own R1 |
| `t_rest` | R2 Ycm_zt3 / k + R2 (g_X3 + g_W3) and the rest | `acm_ad` less the three above |

Each cell's offsets and W-stage currents are printed too (section Offsets).

One ac source drives both inputs through two tank circuits, so that one operating point serves
both drives: at 1000 Hz only the differential drive (+1/2 into X1, -1/2 into X2) passes, at
1000.02 Hz only the common-mode one (1 into each). Every node is solved for a unit of each
drive from the two points, so what leaks through a tank is counted. ngspice repeats the
operating point for every ac analysis, and on the three extracted cells a mismatch sample far
from the starting guesses needs gmin or source stepping, one to two minutes an op. Newton
starts from benches/ia_nodeset.sym, the operating point of the nominal schematic at tt, 27 C,
1.08 V, on the cells' own nets and on the bench's nets between them. Where it fails, gmin
stepping runs and then source stepping. On the first cut gmin stepping was left out, since it
took minutes or failed where source stepping succeeded. The bench runs no transient op: in
three sign-off runs it rescued no sample, and where source stepping failed (samples 13 and 25
of the run of commit 4900c4d) it ran past signoff's 30 minutes. On the cell of step 6, sample 30's
source stepping failed on the extraction of the `.ci/run` of commit 41d66f6, so its row read
'not measured' there, and gmin stepping found that deck's op in 162 s (39.7493 dB). With both,
`signoff sim -j 7 signoff/ofcc.toml ia --samples 40` sent 2 samples to gmin stepping (114
and 121 s), and no figure moved by more than 0.0003 dB from the committed run. The bench's
measurement is tested on tests/fixtures/ia_fixture.spice, an amplifier of controlled sources
with known terms (tests/test_ia_bench.py).

## Settling

An ac analysis gives a finite CMRR for an amplifier that oscillates, so bench ia also steps
the amplifier in transient. After its 1 kHz points it drives 0.1 uA into X1 (Istep, a 1 ns
edge at 20 ns, X2's input at 0) for 2 us with steps of at most 4 ns, and prints `settle_pct`,
ZP3's peak to peak from 1.5 to 2 us over the step Ad istep (0.5 mV), in %. The project's row
ia_settle holds it to 10 % in every sample (signoff/ofcc.toml). A sample over 10 % prints no
`cmrr_db`, so it fails the cmrr row as well, and `make ia-report` lists it as not settled.
Before the transient an ac sweep of the step source alone, from 100 kHz to 100 MHz at 10
points a decade, prints `ad_peak_db`, the greatest |Ad| over its value at 100 kHz. It is a
screen, not a check: a growing mode can sit nearly cancelled by a zero, and a narrow peak can
fall between the sweep's points.

The measurement is tested on tests/fixtures/ia_fixture.spice, whose ZP3 passes through a
second-order low pass of chosen corner and damping (tests/test_ia_bench.py): a 5 MHz ring
against a hand calculation of its step response (within 3 %), 9.5 and 10.5 % on either side
of the limit, a 23 MHz ring that grows, a damped step, the peaking at two corners and without
one against |H| on the sweep's own points, and a deck without the step source, which must
fail.

The check was written for the cell of commit 6cfbc19, whose X follower kept 5.7 degrees of
phase margin in a transimpedance stage (Sizing and predictions, The compensation). Its
amplifier rang at 22 to 24 MHz after a small step, and in sample 1 of the row's draw, at
69.37 dB at 1 kHz, the ring grew. Bench ia of commit 34e3075, run on that commit's extraction
(the sample decks of `signoff sim signoff/ofcc.toml ia --samples 2`, with the cells of commit
6cfbc19 in place of their own), read `settle_pct` = 44.41 in sample 1 and 0.042 in sample 2.
There `ad_peak_db` was only 2.93 dB: in ac the growing mode is nearly cancelled, a notch of a
few % in |Vx1/I1| near 24.3 MHz.

The cell with cascode compensation, in the sign-off of `bash .ci/run` on a fresh clone of
commit 5562a50 (`make ia-report` against `make ia-idle`): no sample rings. The nominal cell
reads `settle_pct` 0 and 70.99 dB.

| samples | W stages | `settle_pct` | `ad_peak_db` | `cmrr_db` |
|---|---|---|---|---|
| 24 | at their idle point | 0 to 0.16 % | 0 to 2.11 dB | 55.08 to 77.72 dB |
| 10 | one off its idle point | 0.02 to 9.12 % | 0 to 2.46 dB | 37.93 to 74.79 dB |
| 6 | OFCC1's Mop cut in five, OFCC3's in one | 10.74 to 11.99 % | 0 | not printed |

Off its idle point a W stage barely drives its loop, and ZP3 creeps to its step without a
ring. In sample 3, whose OFCC1 has its Mop cut and W1's gain at 0.078, a copy of the deck run
to 6 us showed a time constant of some 2.2 us. The six samples over 10 % fail ia_settle and,
printing no `cmrr_db`, the cmrr row too; the W stages' range past the offset current is the
work of step 7, first part (b) (signoff/pending).

Bench ia's 40 runs took 5392 CPU seconds in that run (`make signoff-times`, 8 cores), against
613 s in the `.ci/run` of commit a80fcea before the check. The transient is most of it, some
100 s a sample at 0.2 s a time point on three extracted cells; steps of 2 ns would double it.

## Nominal terms, predicted and measured

At tt, 27 C, 1.08 V, 1 kHz, without mismatch. Predicted: `canvey predict --ia` on commit
eceff61 (R2 = 2 kOhm with ia_r2, ia_r3 and the bars' lengths changed in the parameters).
Measured: `signoff sim signoff/ofcc.toml ia --samples 0 --corner tt --at vdd=1.08` on the
same commit, on the extracted cell and with --schematic, and for R2 = 2 kOhm with `--at
ia_r2=2000 --at ia_r3=10000 --at l_ia_r2=30.59u --at l_ia_r3=154.04u`.

| term | R2 = 1 kOhm predicted | schematic | extracted | R2 = 2 kOhm predicted | schematic | extracted |
|---|---|---|---|---|---|---|
| 1/(1 + T3) | 1.55e-5 + j5.39e-5 | | | 1.34e-5 + j4.99e-5 | | |
| 1/CMRR_pair3 | -1.03e-4 - j9.1e-6 | | | -1.00e-4 - j5.0e-6 | | |
| 1 - beta3 (`t_beta3`) | -8.7e-5 + j4.5e-5 | -8.6e-5 + j4.8e-5 | -1.31e-4 + j4.9e-5 | -8.7e-5 + j4.5e-5 | -8.6e-5 + j4.8e-5 | -1.31e-4 + j4.9e-5 |
| R2 Ycm_zt3 / k | 4.60e-4 + j8.77e-4 | | | 9.20e-4 + j1.754e-3 | | |
| R2 (g_X3 + g_W3) | -2.97e-4 | | | -5.94e-4 | | |
| rest (`t_rest`) | 1.63e-4 + j8.75e-4 | 1.77e-4 + j8.87e-4 | 1.75e-4 + j8.93e-4 | 3.26e-4 + j1.750e-3 | 3.53e-4 + j1.775e-3 | 3.50e-4 + j1.787e-3 |
| Acm/Ad | 7.6e-5 + j9.20e-4 | 9.0e-5 + j9.35e-4 | 4.4e-5 + j9.42e-4 | 2.39e-4 + j1.795e-3 | 2.67e-4 + j1.822e-3 | 2.19e-4 + j1.836e-3 |
| CMRR | 60.7 dB | 60.55 dB | 60.51 dB | 54.8 dB | 54.70 dB | 54.66 dB |
| Ad | 4.9965 kOhm | 4.9934 kOhm | 4.9974 kOhm | 4.9953 kOhm | 4.9902 kOhm | 4.9939 kOhm |

The bench measures the two sums `t_beta3` and `t_rest`; their parts were held against one-cell
ngspice decks (tests/test_ia.py): 1/(1 + T3) at 1.47e-5 + j5.76e-5 and 1/CMRR_pair3 at
-1.01e-4 - j9.8e-6 with MIN1's gate cut, R2 Ycm_zt3 / k at 4.35e-4 + j8.95e-4 and R2 (g_X3 +
g_W3) at -2.56e-4 with the output gates held, all at R2 = 1 kOhm.

Nearly all of the nominal error is one term: the current of the Zt node's capacitor Cz
(34.9 pF, eight gates to VDD) through R2 / k, the imaginary part of R2 Ycm_zt3 / k. It alone
holds the amplifier at 60.5 dB without any mismatch, and it doubles with R2.

## Step 6

Step 6 moved Cz between the Zt node and X, gave the output stages cascode gates of their own
(vcno, vcpo) that the ZP, ZN and Zt copies share, and halved the buffers' Miller caps
(Sizing and predictions, section The overshoot row). Cz now follows the common mode at both
ends and carries no common-mode current, so the largest nominal term of the first cut is
gone.

Nominal terms at tt, 27 C, 1.08 V, 1 kHz, R2 = 1 kOhm, commit 18b1a37. Predicted by `canvey
predict --ia`; the one-cell decks of tests/test_ia.py (T3 with MIN1's gate cut, the Zt node
and output conductances with the output gates held); bench ia by `signoff sim
signoff/ofcc.toml ia --samples 0 --corner tt --at vdd=1.08`, with --schematic and on the
extracted cell:

| term | predicted | one-cell deck | schematic | extracted |
|---|---|---|---|---|
| 1/(1 + T3) | 6.3e-6 + j2.3e-5 | | | |
| 1/CMRR_pair3 | -9.9e-5 - j4.6e-6 | | | |
| 1 - beta3 (`t_beta3`) | -9.3e-5 + j1.8e-5 | | -9.23e-5 + j1.96e-5 | -1.59e-4 + j1.98e-5 |
| R2 Ycm_zt3 / k | 1.52e-4 | 1.29e-4 | | |
| R2 (g_X3 + g_W3) | -3.06e-4 - j3.3e-6 | -2.59e-4 | | |
| rest (`t_rest`) | -1.54e-4 | -1.30e-4 | -1.30e-4 - j3.8e-6 | -1.29e-4 - j2.3e-6 |
| Acm/Ad | -2.46e-4 + j1.5e-5 | | -2.22e-4 + j1.57e-5 | -2.88e-4 + j1.73e-5 |
| CMRR | 72.2 dB | | 73.05 dB | 70.80 dB |
| Ad | 5.0009 kOhm | | 4.9973 kOhm | 4.9996 kOhm |

T3 is 92.4 dB at 1 kHz in the prediction and 91.9 dB in `make loop-gain` (the app bench's
loads). The three R2 terms scale together: the Zt copies are the X output at a quarter of
its width, so R2 Ycm_zt3 / k equals R2 g_X3, and the rest is -R2 g_X3. Extraction adds
-6.6e-5 to 1 - beta3 and nothing to the rest.

The cmrr row in the signoff run on a fresh clone of commit 18b1a37 (`make ia-report` on its
samples): 11 of 40 samples under 60 dB, from 39.75 dB (sample 30) to 82.96 dB, against 29 of
40 on the first cut.

![CMRR of the 40 samples](cmrr_hist.png)

The histogram is written by `make cmrr-plot` from that run's samples.

| samples | CMRR | largest term |
|---|---|---|
| 7 | 39.7 to 45.0 dB | `t_zt`, 5.7e-3 to 1.05e-2: a follower of OFCC1 or OFCC2 off its operating point |
| 4 | 53.9 to 59.3 dB | `t_beta3` (sample 14, -1.66e-3) or `t_rest` (-4.0e-4 to -9.3e-4) |
| 29 | 61.2 to 83.0 dB | `t_beta3`, `t_rest` or `t_zt`, each under 9.3e-4 |

The worst, sample 30, has `t_zt` = -3.13e-3 - j9.99e-3 of its |Acm/Ad| of 1.03e-2, with
`t_beta3` 4.3e-4, `t_rest` 3.5e-4 and `t_dr1` 1.5e-4. The model predicts `t_zt` at 3.14e-5
at one sigma, so this sample is some 330 sigma out: the follower has left its small-signal
point, which the model does not describe. `t_beta3` and `t_dr1` are about one predicted
sigma or less (8.45e-4 and 1.50e-4). The stretch row ad misses in 3 samples, worst 9.72 % (sample
31).

## Mismatch samples

At tt, 27 C, 1.08 V, 40 samples of the specification's fixed draw. Predicted one sigma from
the kit's mismatch (`canvey predict --ia`, commit eceff61) against the spread of 31 schematic
samples whose followers hold their operating point (tests/test_ia.py):

| term | predicted sigma | measured sigma | budget, 3 sigma |
|---|---|---|---|
| dR1/R1 | 1.50e-4 | 1.85e-4 | 4.5e-4 |
| 1/CMRR_pair3 | 8.45e-4 | 5.47e-4 | 4.0e-4 |
| (R1/Zt) dZt/Zt | 5.23e-5 | 5.46e-5 | 1.5e-4 |
| output-stage copies of OFCC3 | 2.72e-4 | 2.54e-4 | not in the budget |

The pair's term is predicted 1.55 times ngspice's (a listed miss, signoff/pending), most of it
the folded mirror's sensitivity. Predicted at 3 sigma, the random part alone is 2.71e-3 against
the budget's 6.2e-4: 48.8 dB.

The samples not in that table are a failure that no small-signal term describes. The
mismatch offsets of OFCC1, OFCC2 and OFCC3 sit across R2, and every millivolt drives 1 uA
through RF3 into OFCC3's W stage, whose class-AB devices idle at some 4.4 uA. A few
millivolts push one of its output devices off, and in some samples a follower of OFCC1 or
OFCC2 loses its gain (in one schematic sample OFCC1's W follower had 37 mV between its Zt node
and W, and a gain of 0.086). `t_zt` then reaches 5e-3 to 1.7e-2, and the CMRR 35 to 48 dB.

## Sign-off

On the first cut, the spec stage of a `bash .ci/run` on a fresh clone of commit eceff61 ran the cmrr and ad rows
on the extracted cells (40 samples, tt, 27 C, 1.08 V; `make ia-report` printed each sample).
29 of 40 samples are under 60 dB, from 35.76 dB (sample 37) to 61.51 dB.

| samples | CMRR | largest term |
|---|---|---|
| 6 | 35.8 to 47.1 dB | `t_zt`, 2.9e-3 to 1.7e-2: a follower of OFCC1 or OFCC2 off its operating point |
| 23 | 53.4 to 59.9 dB | `t_rest` (the Cz current, about 9e-4 of j) or `t_beta3` (the pair, up to 1.6e-3) |
| 11 | 60.0 to 61.5 dB | `t_rest` |

The worst, sample 37, has `t_zt` = -8.0e-3 - j1.5e-2 of its |Acm/Ad| of 1.63e-2. Ad is within
5 % in 34 samples; the stretch row ad misses in 6, worst 8.13 % (sample 11).

The two rows made the spec stage 871 s against 550 s before (8 cores): 29 samples reach their
operating point from the nodesets in some 5 s, 11 need source stepping of about 2 minutes.

Which samples need source stepping changes with the extraction, which names and orders the
nets anew on every run: `signoff sim -j 3 signoff/ofcc.toml ia --samples 40` on commit
24b6b19 gave the row's figures of the run of commit eceff61 (29 of 40 under 60 dB, 35.7563 dB
at sample 37 to 61.5112 dB), with 11 samples on source stepping, and 21 CPU minutes in all.
On copies of its decks sample 7 took 69 s (source stepping) and sample 1 4.1 s (Newton from
the nodesets). ngspice's KLU solver took 6.5 s and 1.8 s on those two decks, but in the same
`signoff sim` run with it 11 samples found no operating point: KLU met singular matrices at
changing nodes during source stepping; with rshunt of 100 TOhm two failing decks found it,
with 1 TOhm one of them. `option itl1=300` or `1000` left sample 7 on source stepping at
133 s and 85 s, `srcsteps=10` or `30` saved some 4 s, and a transient op with a supply ramp
in place of source stepping ran over 4 minutes on samples 7, 13 and 25. The bench keeps the
default solver.

What sent those samples to source stepping was the bench's own nets: ia_nodeset.sym named
only the cells' nets, so X, W, ZP3 and the resistors' ends started at 0 V. With them set to
the nominal op (0.540 V, ZP3 0.541 V), 10 of those 11 decks reached the operating point by
Newton in 4 to 6 s, with the same CMRR (within 0.0025 dB); sample 7 still took source
stepping. `signoff sim -j 8 signoff/ofcc.toml ia --samples 40` with the new nodesets (on a
new extraction) then gave the row's figures again (29 of 40 under 60 dB, 35.7563 dB at
sample 37 to 61.509 dB; no sample's CMRR moved by more than 0.0025 dB nor its ad_err_pct by
more than 0.0025 points), with 2 samples on source stepping and 389 CPU seconds in all
against 21 CPU minutes.

On the extraction of the `.ci/run` of commit a6c7598, samples 7 and 15 went to source stepping
and sample 15's failed, so the cmrr row read 'not measured' in that run. On a copy of that
deck ngspice's rshunt of 10 TOhm from every node to ground let source stepping finish in 65 s,
at 47.1174 dB (47.1177 dB on other extractions); gmin stepping before source stepping
failed, dynamic and true, and cost 6 to 7 minutes. The bench now sets rshunt = 1e13. Two
runs of `signoff sim -j 6 signoff/ofcc.toml ia --samples 40`, without and with it, each sent
samples 7 and 15 to source stepping and found every op, and no sample's CMRR differed by more
than 0.0003 dB.

## Offsets

Each cell's Y-to-X follower has an offset Vos = Vx - Vy, a systematic part and a random one.
In the amplifier X1 and X2 sit at VMID + Vos1 and VMID + Vos2, and X3 at W2 + Vos3. The
transimpedance loops put W1 and W2 at X1 + R1a Ix1 and X2 + R1b Ix2, where Ix is the DC
current that each X input takes through its R1 under mismatch. R2 therefore carries, from W1
into X3,

    Ios = (Vos1 - Vos2 - Vos3 + R1a Ix1 - R1b Ix2) / R2

and W1 and W3 must carry it. Their class-AB output devices Mop and Mon idle at 3.6 to 4.1 uA.

### Figures

| bench | figure | what | measured as |
|---|---|---|---|
| app | `vos_mv` | Vx - Vy of the cell | at the operating point, RF = rf |
| ia | `ios_ua` | DC current from W1 through R2 into X3 | 0 V ammeter Vr2 in series with R2 |
| ia | `ix1_ua`, `ix2_ua` | DC current from W1 (W2) through R1a (R1b) into X1 (X2) | the ammeters Vr1a, Vr1b |
| ia | `vos_x1_mv` .. `vos_x3_mv` | X follower offsets: X1 - VMID, X2 - VMID, X3 - W2 | operating point |
| ia | `vos_w1_mv` .. `vos_w3_mv` | W follower offsets: each W less its own Zt node | operating point |
| ia | `iop1_ua`, `ion1_ua` .. `iop3_ua`, `ion3_ua` | current of each W stage's Mop and Mon | a copy of the device (below) |
| ia | `gain_w1` .. `gain_w3` | W follower gain, abs(W / Zt node) | at 1 kHz under the unit common-mode drive |

Bench ia reads its DC figures from the operating point of its own ac analysis (`option
keepopinfo`, plot op1), so it runs no second op. The extracted cells renumber their devices,
so a device's current is read on a copy: a kit device of the same size (w_op or w_on, l_o,
ng_u, m_out) whose gate and drain are held by behavioural sources at the cell's node voltages
(x1.gpw and x1.xbw.op for Mop, x1.gnw and x1.xbw.on for Mon), its source on the rail through
a 0 V ammeter. The copy has mm_ok=0, so it draws no mismatch of its own and reads what a
device without mismatch carries at those voltages. The error is the cell device's own draw:
one sigma of 2.6 % of the current for Mop and 7.9 % for Mon (200 devices of each size in one
ngspice deck with mos_tt_mismatch, gate and drain at the nominal op's voltages, 3.9 uA). The
copies follow the cells in the netlist, so the cells' draws keep their order.

The W follower's gain is loaded. Under common mode W1 and W2 drive R1 and W3 drives nothing,
so the nominal gains are 0.9895, 0.9900 and 1.0001 (the follower's output resistance of some
10 Ohm against R1 = 1 kOhm).

### The idle point

A sample's W stage has left its idle point where one of its output devices carries under a
tenth of its idle current, or the W follower's gain is under 0.99 of its idle gain. The idle
point is the nominal cell's: bench ia on the extracted cell without mismatch at tt, 27 C,
1.08 V (`make ia-idle`, that is `signoff sim signoff/ofcc.toml ia --samples 0 --corner tt
--at vdd=1.08 --out build/ia-idle`). With the settling check it took 126 s at commit 34e3075,
most of it the transient (16 CPU seconds before it). The gain is held against its idle value, not against 0.99 itself, because
OFCC1's loaded follower is at 0.9895 without mismatch. `make ia-report` runs `make ia-idle`
and then `canvey ia-runs --idle build/ia-idle/spec/ia`, which prints each sample's offsets,
currents and gains beside its CMRR, names the samples off their idle point and fits the real
part of `t_rest` against `ios_ua` by least squares, over all samples and over those at their
idle point.

The figures were checked against a second calculation and simulation
(tests/test_ia_bench.py):

- On the schematic without mismatch each copy reads its cell device's own current
  (@n...[ids]) within 0.1 %. On copies of the 6 decks of `signoff sim --schematic
  signoff/ofcc.toml ia --samples 6` (commit 2d5742d), where the cell devices carry their draws,
  the copies were 2.2 % rms off for Mop (largest 4.4 %) and 6.6 % rms for Mon (largest 15 %).
- `ios_ua` equals the equation above with the nominal 1 kOhm resistors within 0.026 uA in all
  40 samples of the run below, and within 0.45 % wherever Ios is over 0.5 uA.
- The app bench's `vos_mv` at tt, 27 C, 1.08 V (0.2088 mV) equals bench ia's nominal
  `vos_x1_mv`, and its 40 samples give OFCC1's offsets in bench ia's 40 samples within
  0.0017 mV: with the same seed the first cell of each deck draws the same numbers.

### Measured

Commit 9a87bf1 (the app bench as committed) and 2d5742d (bench ia as committed), on the
extracted cell.

The systematic part, `signoff sim -j 3 signoff/ofcc.toml app --out build/sim/app1`:
`vos_mv` is positive at all 45 points, from 0.102 mV (ss_rhi, -40 C, 1.08 V) to 1.103 mV
(ff_rlo, 125 C, 1.32 V), and 0.209 mV at tt, 27 C, 1.08 V. It grows with temperature:
0.10 to 0.25 mV at -40 C, 0.15 to 0.37 mV at 27 C, 0.21 to 1.10 mV at 125 C.

The random part, `signoff sim -j 3 signoff/ofcc.toml app --samples 40 --corner tt --at
vdd=1.08 --at temp=27 --out build/sim/appmc`: one sigma of `vos_mv` over the 40 samples is
2.00 mV (mean 0.35 mV, from -3.53 mV at sample 33 to 6.10 mV at sample 11). The plan asks
about 1.4 mV, so that 4 sigma of Ios stays within 10 uA at R2 = 1 kOhm.

`canvey predict --ia` predicts one sigma of the X buffer's offset from the kit's mismatch,
each device's threshold and current factor moved by its own sigma in the tables' model of the
buffer (commit 7302e2e, tt, 27 C, 1.08 V):

| devices | share, each (mV) |
|---|---|
| pair MIN1, MIN2 | 1.38 |
| folded mirror MM1, MM2 | 0.75 |
| tops MTOP1, MTOP2 | 0.38 |
| cascodes MPC1, MPC2, MNC1, MNC2 | 0.03 to 0.04 |
| tail MTAIL, class-AB device MFL | under 0.01 |
| sum, one sigma | 2.29 |

The pair's threshold share is the kit's delvto over sqrt(W L), 1.378 mV (tests/test_ia.py).
Against it the extracted cell's 40 samples give 2.00 mV (14 % under) and the schematic's 40
2.70 mV (15 % over; `signoff sim -j 2 signoff/ofcc.toml app --schematic --samples 40 --corner
tt --at vdd=1.08 --at temp=27`, held within 20 % by tests/test_ia.py). The two are different
draws, since the extraction orders the devices anew. The prediction of the offset current
takes the three offsets as independent and leaves out the X currents: sqrt(3) 2.29 mV /
1 kOhm = 3.97 uA, against 3.58 uA measured with them, and 15.9 uA at 4 sigma, against the
10 uA that the W stage's precision range must hold.

Bench ia, `signoff sim -j 3 signoff/ofcc.toml ia --samples 40 --out build/sim/ia2` with the
sign-off seeds, against the idle point of `make ia-idle`:

| figure | sigma over 40 samples | mean | range |
|---|---|---|---|
| `ios_ua` | 3.58 uA | -0.22 uA | -6.18 to 8.24 uA |
| `ix1_ua`, `ix2_ua` | 0.71, 0.64 uA | 0.01, 0.06 uA | -1.60 to 1.61 uA |
| `vos_x1_mv`, `vos_x2_mv`, `vos_x3_mv` | 2.00, 2.05, 1.79 mV | 0.35, 0.12, 0.39 mV | -4.32 to 6.73 mV |
| `vos_w1_mv`, `vos_w2_mv`, `vos_w3_mv` | 6.91, 2.19, 11.48 mV | 2.70, 0.58, 3.82 mV | -5.05 to 50.71 mV |

The offsets' part of Ios has a sigma of 3.21 uA, the X currents' part 1.01 uA. 18 of the 40
samples have left their idle point:

| samples | CMRR | Ios | what left its idle point |
|---|---|---|---|
| 30, 21, 32, 8, 3, 13, 9 | 39.75 to 44.98 dB | -2.84 to -6.18 uA | OFCC1's Mop off (under 3 nA), W1's gain 0.058 to 0.100 |
| 19, 24 | 65.70, 66.86 dB | -4.93, -3.64 uA | OFCC1's Mop at 0.08 and 0.13 uA, W1's gain 0.53 and 0.56 |
| 27, 35, 23, 2 | 58.10, 72.62, 74.07, 77.21 dB | -2.42, -1.90, -4.02, -2.62 uA | W1's gain 0.83 to 0.977, Mop at 0.42 to 1.81 uA |
| 14, 31, 16, 17, 26 | 53.95 to 73.97 dB | +4.52 to +8.24 uA | OFCC3's Mop off (under 0.4 nA), W3's gain 0.946 to 0.972 |

Every sample with Ios under -2.4 uA has OFCC1's W stage off its idle point: W1 sinks the
current, its PMOS is cut and the follower's gain falls, and the seven worst samples of the
row are all of this kind. Where Ios is over +4.5 uA, W3 sinks it and OFCC3's PMOS is cut,
with the gain still at 0.95 to 0.97. Nine of the 11 samples under 60 dB are named; samples
12 (58.36 dB) and 36 (59.26 dB) keep their idle point and miss through `t_rest` (-5.8e-4
and -9.3e-4). The X currents are a third of the offsets' part of Ios, and in sample 30 (Ix1 =
-1.27 uA) they carry nearly half of it.

`t_rest` against `ios_ua`: -1.42e-5 per uA (intercept -1.40e-4, r = -0.18) over all 40
samples, and -6.63e-5 per uA (intercept -1.41e-4, r = -0.32) over the 22 at their idle point.
Ios explains little of the spread of `t_rest`. In the nominal cell `t_rest` is -1.29e-4.

The cmrr row did not move: every sample's `cmrr_db` is within 0.0004 dB and its
`ad_err_pct` within 0.00003 points of the run of the bench before the change (`signoff sim -j
2 signoff/ofcc.toml ia --samples 40` on commit 18ca831): 11 of 40 under 60 dB, worst 39.75 dB
at sample 30, and the same two samples (21 and 30) on gmin or source stepping. Every figure
of the app bench is unchanged at all 45 points except `bw_mhz`, which moves by up to 0.02 %
between extractions whatever the bench (10.1436 and 10.1449 MHz at tt, 27 C, 1.08 V from two
runs of the old bench).

The cost, as `make signoff-times` sums it (each run's seconds from its deck to its log):

| bench | runs | before (commit 18ca831, -j 2) | after (-j 3) |
|---|---|---|---|
| app | 45 | 173 s | 161 s (commit 9a87bf1) |
| ia | 40 | 556 s | 587 s (commit 2d5742d) |

The ia bench's DC figures cost nothing measurable, since they come from the ac analysis's own
operating point. `make ia-report` adds the time of `make ia-idle`, 16 s then and some
2 minutes since the settling check (section Settling).

## half_w_input

The fault draws MIN1 (the pair device whose gate is the follower's own output) at half width:
design/ofcc.param holds one width for both pair devices, so its patch changes MIN1's width in
design/ofcc_buf.sch to w_pair/2, which both the netlist and the layout read. The buffer is
shared, so both followers of all three OFCCs carry it. Its offset cancels between OFCC1 and
OFCC2, but OFCC3's own, 35 mV, sits across R2 and asks W3 for 35 uA. `canvey predict --ia`
gives 46.2 dB nominal; a one-cell ngspice deck 38.3 dB, the pair's term and R2 g_W3 both some
2.5 times the model's (a listed miss). With MIN2 at half width instead, the tables' model
finds no operating point for W3 and gives no prediction (a listed miss).

On the extracted cells the patched copy of commit eceff61 reads -7.0 to -10.1 dB in 8 samples
(`signoff sim signoff/ofcc.toml ia --samples 8`): Ad falls to 1.95 kOhm and OFCC1 and OFCC2 no
longer match. Every faulted sample needed source stepping, about 3 minutes. With the bench's
nets in the nodesets the same 8 samples read -6.98 to -10.13 dB, each still on source
stepping, some 100 s (13 CPU minutes in all; `signoff sim -j 8 signoff/ofcc.toml ia
--samples 8` on a patched copy of commit 9719798 with the new ia_nodeset.sym): the faulted
op, with 35 uA into W3, is far from the nominal one. signoff runs a fault's row one sample at
a time, so the fault's 40 samples would take some 65 minutes, past the hour of CI, and the
patch is not in tests/faults yet (signoff/pending). Since the clean cell
misses the row too, a catch would say nothing about the bench until the cell meets it.

## What steps 7 and 8 must change

- OFCC3's W stage must carry the DC current that the offsets put across R2, or the offsets
  must shrink (the pair's area and the folded mirror): it decides the worst samples.
- The pair's random term, 8.45e-4 predicted at one sigma against 1.3e-4 of budget: the tail
  and the folded mirror.
- The output stages' conductance, R2 (g_X3 + g_W3) at -2.59e-4 against 1e-4, and the Zt
  copies' R2 Ycm_zt3 / k at 1.29e-4 (signoff/pending, canvey:cmrr-gox and
  canvey:zt-node-conductance).
- Extraction moves 1 - beta3 from -9.2e-5 to -1.59e-4 without mismatch. The pair and its
  folded mirror are drawn device by device in rows, without common centroid (step 8).
