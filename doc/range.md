# Current and voltage ranges

In the instrumentation amplifier the offsets of the three X buffers sit across R2 as a DC
current Ios (The instrumentation amplifier and its CMRR, section Offsets), which leaves W1,
crosses R2 into X3 and leaves again through RF3 and W3. W1 carries its own R1 current besides, so with each input within +-5 uA
and R1 = R2 = 1 kOhm it carries up to 15 uA of signal on top of Ios. With 4 sigma of Ios held
to 10 uA, every W and X stage must carry +-25 uA and stay within the datasheet (the linear
range), and the W stage must carry +-10 uA while the amplifier's small error terms stay where
they are unloaded (the precision range). A W stage pushed off its idle point raises its output
conductance long before its gain falls, and in the worst mismatch samples of the step 6 cell
one class-AB output device of W1 is cut off while the stage sinks under 5 uA (Design review:
faults of the plan and what covers them, cases D22, D23 and D25).

Bench range (benches/range.sch) measures both ranges at W and X, and the Y, W and ZP voltage
ranges as information. Its rows run at 1.08 V, at every corner and -40, 27 and 125 C.

## Bench

The cell is wired as in bench app: Y at VMID plus the AC drive, RF = 1 kOhm from W to X,
Rx = 1 kOhm from X to VMID, ZP and ZN held at VMID by 0 V ammeters.

| part | between | use |
|---|---|---|
| Vy | y, VMID | DC offset of the Y sweep, `ac 1` in set-up a |
| Vxa | x, X pin | current into the X pin, for Zt |
| Vw | W pin, w | current out of W |
| Iw | w, VMID | the load drawn from W (positive: W sources it) |
| Vwx | w, RF | DC offset of the W sweep, W = X + Vwx |
| Rf, Rx | w to x, x to Exr | RF and the 1 kOhm to VMID |
| Exr | Rx's far end, VMID | gain 0, and 1 in the Y sweep, where Rx's end follows Y |
| Ix | x, VMID | the load drawn from X, `ac 1` in set-up b |
| Vzp, Vzn | ZP, ZN to VMID | output currents, and ZP's DC offset in the ZP sweep |
| Mwp, Mwn, Mxp, Mxn | | copies of the class-AB output devices, read by Vawp ... Vaxn |

A load drawn from X crosses RF and is carried by the W stage, as an input current into X1 is
in the amplifier; the X stage itself carries only Vw/Zt of it. The two sweeps therefore differ
in the voltage at W (it moves by RF times the load in the X sweep) and in what the copies see.

At each load step the bench runs an operating point (for the output devices, while the
precision range runs) and two AC points at 1 kHz:

| set-up | drive | read |
|---|---|---|
| a | `ac 1` at Y | beta = Vx/Vy, alpha = Izp/Iw, gamma = -Izn/Iw, and Vw, Iw, Izp, Vzt |
| b | `ac 1` drawn from X, Y still | Zt = Vw/Ix at the X pin, and Vw, Iw, Izp, Vzt |

Vw/Iw is 2 kOhm in set-up a and 1 kOhm in set-up b, so the two give the W stage's own figures
from its two relations

    Izp = r (Iw + g_W Vw)          Vw = A_W Vzt - z_W Iw

where g_W is the output conductance of the W stage's output devices at fixed gates (what the
ZP copies do not see), A_W the W follower's gain from the Zt node (x1.zt) to W without load,
and z_W its output impedance. R2 g_W takes R2 = 1 kOhm. beta, alpha and gamma are magnitudes
with the sign of their real part, as in bench app.

The extracted cell's devices carry no schematic names, so the output devices' currents are
read through copies: a kit device of the output device's size (w_op or w_on, l_o, ng_u,
m_out) whose gate and drain are held at the cell's nets by B sources, its source and body on
the rail. The nets are those of Mop (gate gp, drain op) and Mon (gate gn, drain on) in each
buffer: x1.gpw, x1.xbw.op, x1.gnw, x1.xbw.on for W and x1.gpx, x1.xbx.op, x1.gnx, x1.xbx.on
for X. Nominally a copy reads its device within 1 % (the test against the schematic's own
probes). Under mismatch a copy draws mismatch of its own, so its reading also carries the
mismatch between copy and device, which was not measured.

A measurement that fails at any step, its operating point among them, leaves the run
without a figure, and signoff voids a run whose log holds an ngspice error in any case. The
bench runs no transient op, which rescued no step. At ss_rlo and ss_rhi, -40 C the W and X
sweeps' ops take gmin stepping at most steps, and on the extractions of the `.ci/run` of
commits ceed895 and d1e9979 one sunk step at each found no operating point (gmin and source
stepping failed), so those two points give no figure. On another extraction
(`signoff sim signoff/ofcc.toml range --corner ss_rlo,ss_rhi --at temp=-40`, commit d1e9979,
which then ended a side at such a step) they read linear 2 uA and precision 1 and 2 uA, some
280 CPU seconds a point.

## Figures

| figure | unit | meaning |
|---|---|---|
| `linear_w_ua` | uA | linear range at W, the smaller of `linear_w_source_ua` and `linear_w_sink_ua` |
| `linear_x_ua` | uA | linear range at X, the smaller of `linear_x_source_ua` and `linear_x_sink_ua` |
| `precision_w_ua` | uA | precision range at W, the smaller of `precision_w_source_ua` and `precision_w_sink_ua` |
| `y_low_v`, `y_high_v` | V | Y's voltage range, information |
| `w_low_v`, `w_high_v` | V | W's voltage range, information |
| `zp_low_v`, `zp_high_v` | V | ZP's voltage range, information |
| `idle_wp_ua` ... `idle_xn_ua` | uA | unloaded current of each output device (W PMOS, W NMOS, X PMOS, X NMOS) |

A load step is judged linear where beta, alpha and gamma are within 0.97 to 1.03 and abs(Zt)
at 1 kHz is at least 200 kOhm. It is judged precise (W loads only) where it is linear and

- the moves of R2 g_W, beta and R1/Zt from the unloaded point, each the magnitude of a
  complex difference and R1 = 1 kOhm, sum to at most 1e-4,
- A_W is within 1e-3 of its unloaded value (magnitude of the difference),
- each of the four output devices carries at least 0.1 of its unloaded current.

The load is stepped by 1 uA from 0 out to 30 uA, sourced (drawn from the pin) and sunk, and a
side stops once all its ranges have ended. A range ends at the last step before the first
broken one, so a side that breaks at 1 uA gives 0, and one that holds to 30 uA gives 30, the
end of the sweep. A figure is the smaller side.

The steps stay at 1 uA all the way. A search by 5 uA steps and then 1 uA steps stepped over
breaks that recover further out: at ff_rhi, -40 C gamma leaves 1.03 from 2 to 4 uA sourced and
is back within the band at 5 uA, and on the sink side at ff_rlo, 27 C and ss_rhi, -40 C the
criteria break at 6 and 3 uA and hold again at 10 and 15 uA and at 5 to 8 uA (the search gave
19 and 8 uA, the 1 uA steps 5 and 2).

The voltage ranges are information and are measured without load:

| range | set-up | ends where |
|---|---|---|
| Y | DC sweep of Vy in 10 mV steps to +-0.5 V, Exr at gain 1, so X and W follow without a DC current | dVx/dVy or dVw/dVy leaves 0.97 to 1.03 |
| W | DC sweep of Vwx in 10 mV steps to +-0.5 V, so W moves alone | dVw/dVwx leaves 0.97 to 1.03 |
| ZP | Vzp in 100 mV steps to +-0.5 V, set-up a at each | beta, alpha or gamma leaves 0.97 to 1.03 |

Each gives the last voltage before its criterion first breaks, on each side of VMID. Y and W
are DC sweeps because an operating point at a moved Y or W starts far from the nodesets and
took gmin and source stepping on the extracted cell, some 10 s each, where the sweep carries
each point from the one before.

A measurement that fails (a missing net, an analysis that gives no solution, an output device
without current unloaded) stops the run with exit code 1 and no figure. The bench's
measurement is tested on tests/fixtures/range_fixture.spice, controlled sources with known
transfers (tests/test_range_bench.py): steps just past 3 % and just past 1e-4, the follower and
the device share, unequal sides in both orders, and missing, garbled and unparsed lines. The
copies' idle currents are held within 1 % of the schematic's own device probes.

## Results

The 15 points on the extracted cell, bench of commit 1ab38b5, `signoff sim signoff/ofcc.toml
range -j 2 --out build/sim/range1` (1.08 V; ranges in uA, sourced / sunk; voltages in V):

| corner | temp | linear W | linear X | precision W | Y | W | ZP |
|---|---|---|---|---|---|---|---|
| tt | -40 | 9 / 2 | 9 / 2 | 7 / 2 | 0.29 to 1.04 | 0.04 to 1.02 | 0.04 to 0.84 |
| tt | 27 | 12 / 4 | 12 / 4 | 9 / 3 | 0.26 to 1.04 | 0.04 to 1.00 | 0.04 to 0.84 |
| tt | 125 | 15 / 6 | 15 / 6 | 7 / 2 | 0.31 to 1.02 | 0.04 to 0.95 | 0.04 to 0.74 |
| ff_rlo | -40 | 12 / 4 | 12 / 4 | 7 / 3 | 0.25 to 1.04 | 0.04 to 1.01 | 0.04 to 0.84 |
| ff_rlo | 27 | 15 / 5 | 15 / 5 | 9 / 4 | 0.23 to 1.04 | 0.04 to 0.98 | 0.04 to 0.84 |
| ff_rlo | 125 | 17 / 8 | 17 / 8 | 1 / 1 | 0.35 to 0.85 | 0.05 to 0.93 | 0.04 to 0.74 |
| ff_rhi | -40 | 1 / 3 | 1 / 3 | 1 / 2 | 0.24 to 1.04 | 0.04 to 1.02 | 0.04 to 0.84 |
| ff_rhi | 27 | 12 / 4 | 12 / 4 | 8 / 3 | 0.21 to 1.04 | 0.04 to 0.99 | 0.04 to 0.84 |
| ff_rhi | 125 | 15 / 7 | 15 / 7 | 4 / 1 | 0.30 to 0.89 | 0.05 to 0.95 | 0.04 to 0.74 |
| ss_rlo | -40 | 9 / 2 | 9 / 2 | 9 / 2 | 0.34 to 1.04 | 0.04 to 1.03 | 0.04 to 0.84 |
| ss_rlo | 27 | 13 / 4 | 13 / 4 | 12 / 3 | 0.31 to 1.04 | 0.04 to 1.00 | 0.04 to 0.84 |
| ss_rlo | 125 | 16 / 6 | 16 / 6 | 16 / 2 | 0.34 to 1.02 | 0.04 to 0.96 | 0.14 to 0.74 |
| ss_rhi | -40 | 6 / 2 | 6 / 2 | 6 / 1 | 0.33 to 1.04 | 0.04 to 1.03 | 0.04 to 0.84 |
| ss_rhi | 27 | 9 / 3 | 9 / 3 | 9 / 2 | 0.30 to 1.04 | 0.04 to 1.01 | 0.04 to 0.84 |
| ss_rhi | 125 | 13 / 5 | 13 / 5 | 11 / 2 | 0.29 to 1.04 | 0.04 to 0.97 | 0.04 to 0.74 |

Every row is missed at every point. linear_w_ua and linear_x_ua are worst at ff_rhi, -40 C
(1 uA against 25), precision_w_ua at ff_rlo, 125 C (1 uA against 10). The sunk side is the
short one nearly everywhere: sinking at W, the PMOS output device of the W stage turns off
while the NMOS device gains little (at tt, 27 C on the schematic, 3.9 to 0.23 uA and 3.84 to
4.14 uA at 4 uA sunk), and at 5 uA Zt at 1 kHz falls to some 107 kOhm and the follower's
gain has moved by 3 %. The class-AB control of the W buffer holds no minimum current in the off
device, as the mismatch samples of D25 showed, and the nominal cell shows it too at 1.08 V.
Sourced, gamma drifts with the load and leaves the band first (0.9685 at 13 uA at tt, 27 C);
at ff_rhi, -40 C it starts at 1.011 and passes 1.03 at 2 uA, and is back within the band at
5 uA. At tt, 27 C on the schematic the precision range is set by the PMOS output device's
share on the sunk side (0.06 of idle at 4 uA) and by R2 g_W on the sourced side, which goes
from 1.29e-4 unloaded to 2.28e-4 at 10 uA. At ff_rlo, 125 C Zt at 1 kHz is 638 kOhm unloaded
and rises by some 3 % a microampere sourced, so R1/Zt alone moves by 4.8e-5 at 1 uA and the
sum passes 1e-4 at 2 uA; R2 g_W there is 1.16e-3 unloaded.

The X loads give the W loads' figures, because the W stage carries both. At tt, 27 C on the
schematic the X stage's output devices stay within 0.1 % of their idle current from 6 uA sunk
to 20 uA sourced at W.

The bench took 718 CPU seconds over the 15 points (the time from each run's deck to its log,
as `make signoff-times` counts), 456 of them at ss_rlo and ss_rhi, -40 C, where 94 of 146
AC points and operating points took gmin stepping from the nodesets (some 5 s each), against
12 to 30 s at every other point. With 1 uA steps a side costs one operating point and two AC
points a step while the precision range runs, then two, and the Y and W sweeps two DC sweeps
each. A cell that meets the rows will run every side to 30 uA, some 300 analyses a point
(about 30 s where Newton converges from the nodesets). Nothing was taken out of the sign-off
for it, so the spec stage grows by about 360 s of wall time on 2 cores today.

## Under mismatch

40 samples at tt, 27 C, 1.08 V on the extracted cell, bench of commit 1ab38b5, `signoff sim
signoff/ofcc.toml range --samples 40 --corner tt --at vdd=1.08 --at temp=27 -j 2 --out
build/sim/range-mc` (without `--at vdd=1.08` the samples run at the corner's 1.2 V). Every
sample printed its figures; 16 analyses in the 40 runs took gmin stepping, and the samples
took 324 CPU seconds (4 to 15 s each).

| figure | nominal | samples: least, median, largest | samples at 0 |
|---|---|---|---|
| `linear_w_source_ua` | 12 | 0, 3, 15 | 24 |
| `linear_w_sink_ua` | 4 | 0, 0, 10 | 24 |
| `linear_w_ua`, `linear_x_ua` | 4 | 0, 0, 9 | 24 |
| `precision_w_source_ua` | 9 | 0, 3, 14 | 24 |
| `precision_w_sink_ua` | 3 | 0, 0, 9 | 24 |
| `precision_w_ua` | 3 | 0, 0, 5 | 24 |
| `idle_wp_ua` | 4.05 | 1.01, 4.00, 10.68 | |
| `idle_wn_ua` | 3.84 | 2.73, 3.90, 5.57 | |

The X figures equal the W figures in every sample. In 24 samples both ranges are 0, and in 21
of them the unloaded cell itself is outside the band: sample 1 has alpha 1.0438 and gamma
0.9370 with no load, from the mismatch of the 1:1 ZP and ZN copies against the W stage's
output devices, so its ZP range is empty as well. The other 16 samples give `linear_w_ua`
of 1 to 9 uA (median 2.5) and `precision_w_ua` of 1 to 5 uA (median 2), with the sunk side
the shorter in 13 of them. The W stage's PMOS output device idles anywhere from 1.0 to 10.7 uA
across the samples, against 4.05 uA nominal, so the load at which one output device turns off
moves from sample to sample. The linear range at 25 uA and
the precision range at 10 uA need both the copies sized for mismatch and a W stage that keeps
current in its off device.

## Open

No row is met, so linear_w_ua, linear_x_ua and precision_w_ua each need a row on
signoff/pending until a W stage sinks and sources 25 uA within the criteria at every point.
Two causes are measured here: the W buffer's class-AB control lets the PMOS output device
turn off at some 4 uA sunk (2 uA at -40 C) while the NMOS device gains little, and gamma moves
with the sourced load, up by 0.6 % at 5 uA and past 0.97 at 13 uA at tt, 27 C. Under mismatch
the ZP and ZN copies put alpha or gamma outside the band before any load.

The ss, -40 C points cost most of the bench's time: 94 of their 146 analyses took gmin
stepping. On a copy of the ss_rlo, -40 C deck the loaded AC points stepped with the nodesets
and without them alike, and `option itl1=1000` or `rshunt=1e13` did not spare the stepping.
