# Sizing and predictions

`canvey size` turns design/targets.toml and the gm/ID tables (docs/tables.md) into
design/ofcc.param (architecture, section 3, Sizing). `canvey predict` and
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
  at 15 corner and temperature points (docs/bias.md); without --bias the length is carried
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
the ZN mirrors out of saturation at -40 C: in the sign-off run of that sizing (mirrors at
gm/ID 16, 0.18 V; not committed) gamma read 1.0557 at ff_rhi, -40 C, 1.32 V, 5 of 45 points
outside. Mirrors at gm/ID 12 (VGS about 0.4 V) open the window: 0.23 V under the cascodes
keeps both the mirrors and the cascodes in saturation; outputs at gm/ID 14 lift the
class-AB gate node, which is the drain of the fold's cascode. The stronger inversion raised
the multiplier's current (idd 170 uA predicted at ff_rlo, 125 C, 1.32 V with K = 4 and the
first cut's rppd), so K = 3 then; since `canvey size --bias` sizes the rppd for the unit
current, K = 4 again, for the move over the supply (docs/bias.md). The Zt node's capacitor went from 12 to 8 gates: with 12, W in the step bench's case
i10k settled with a tail of some 10 us at -40 C and the bench gave no figure at 11 of 45
points in the sign-off run of the sized cell with 12 gates (not committed).

### The overshoot row: three attempts

The compensation capacitor Cz trades ringing at X against settling at W. Step bench, after
extraction unless marked:

| Cz gates | worst overshoot | W in case i10k (1 uA into X, RF = 10 kOhm, 2 kOhm at W) |
|---|---|---|
| 12 | 12.78 % at ff_rhi, -40 C, 1.2 V over the 34 points measured | not settled within 1 % in the last 4 us at 11 of 45 points: no figure there |
| 10 (schematic, 4 points) | 15.42 % at ss_rhi, -40 C, 1.08 V | not settled at ss_rlo, -40 C, 1.08 V |
| 8 (committed) | 22.28 % at ss_rhi, -40 C, 1.08 V (17.16 % on the schematic) | settled at all 45 points |

Why W settles slowly: in case i10k at tt, -40 C, 1.08 V (schematic, 12 gates) the W stage
sinks some 5.8 uA, its PMOS output turns off (gpw from 0.62 to 1.04 V) and its NMOS output,
whose drain sits at 0.157 V at the operating point (the cascode bias vcn, lowered for the
self-biased cascodes), needs gnw 46 mV higher; the stage's gain falls and zt moves 38 mV for
9.5 mV at W, slowly, through Cz. The first cut held that drain at about 0.25 V. A cascode bias
of the output stages apart from that of the folds would serve both; that is step 5's work,
and the row stays on the pending list with its worst figure.

Binding points printed by `canvey size --bias` on commit 8d0f2b4: beta at ff_rlo 125 C
1.08 V (0.99898), alpha at ff_rlo 125 C 1.08 V (1.0012), gamma at ff_rlo 125 C 1.08 V
(1.0111), Zt0 at ff_rlo 125 C 1.32 V (375 kOhm), idd at ff_rlo 125 C 1.32 V (111.0 uA). On
commit 9d1305a, with the first cut's bias, `canvey size` printed beta 0.99839, alpha 1.0023,
gamma 1.0129, Zt0 367 kOhm and idd 130.8 uA at the same points.

## Predicted against ngspice (D7, D13)

`make predict-check` on commit 8d0f2b4 (the bias of `canvey size --bias`), schematic netlist,
27 C, 1.2 V, res typ: all 403 gated values within 20 %, the largest error 10.2 % (gm of
x1.xmzn at ss); no predict-errors miss; 8 predict-leakage misses, the start-up devices MS1,
MS2 and MS3, which run at fA to pA (signoff/pending, canvey:predict-leakage).

| corner | Zt0 kOhm pred / sim | T pred / sim | 1 - beta pred / sim | 1 - alpha pred / sim | idd uA pred / sim |
|---|---|---|---|---|---|
| tt | 1737 / 1808 | 88 880 / 49 320 | 1.4e-5 / -7.4e-5 | -3.0e-4 / -2.7e-4 | 51.3 / 52.6 |
| ff | 736 / 751 | 34 820 / 14 620 | 3.0e-5 / -6.7e-5 | -3.6e-4 / -3.1e-4 | 56.4 / 57.5 |
| ss | 3767 / 3948 | 149 300 / 140 900 | 1.3e-5 / -7.5e-5 | -2.4e-4 / -2.2e-4 | 46.8 / 48.0 |

On commit 9d1305a, with the first cut's bias (K = 3, rppd 0.5 x 104 um), all 417 gated
values were within 20 %, the largest error 9.5 %; idd at tt 59.1 predicted, 60.8 in ngspice.

T is printed, not gated. The prediction takes the X stage's load as the current-feedback
loop leaves it, Zt0 / (1 + RF / 1 kOhm) in parallel with the cascoded output; ngspice's T
(open-loop Vx/Vy at 1 Hz with the buffer's inverting input held at AC) reads 1.8 to 2.4 times
lower at tt and ff (commit 8d0f2b4), where the model is still too simple; at ss they agree. 1 - beta in ngspice
is negative and about 1e-4, a term the prediction does not hold (1/(1 + T) alone is 1e-5).
At tt, 1.08 V the predicted T is 99.2 dB (`canvey predict --vdd 1.08`), over the 74 dB that
the amplifier's budget asks for.

What the predictor models: every branch current from the tables at the node voltages it
solves branch by branch (architecture section 3); devices longer than 5 um as 5 um devices
of width W x 5 / L; devices narrower than 0.5 um (the start-up injector MS1, the output
devices) with a width factor from one ngspice op of the device beside a 2 um one; the gate
leakage of the Zt node's capacitor (`ig_w`), which sets much of Zt0 (78 nS at tt, 1.08 V
against the cascodes' 6.8 MOhm).
