# Bias: benches and first figures

The bias of cell ofcc is still the first cut's beta multiplier (K = 3 since `canvey size`,
rppd 0.5 x 104 um, start-up branch MS1..MS3). `canvey size --bias` is not built yet (step 4);
the benches that will judge it are.

- benches/bias.sch: IBM held at 0.6 V, the rest as in the app bench with VMID = VDD/2; DC
  sweep of VDD from 1.08 to 1.32 V in 10 mV; prints `ibias_ua` (at 1.2 V) and
  `ibias_dev_pct` (the largest move against 1.2 V).
- benches/startup.sch: the reference is an op at 1.08 V with the on-state's nodesets; VDD then
  ramps from 0 in 1 us and, after reset, in 1 ms; prints the three currents and
  `ibias_ratio`, the ratio further from 1. The run is void under 0.34 uA of reference, half
  the smallest bias current predicted at the row's 15 points (D1).

## Figures

Sign-off run of the tree of commit 16d630f (`signoff run signoff/ofcc.toml`, extracted cell):

- ibias_dev: worst 2.45 % at ss_rlo, 125 C (limit 5 %); 1.23 % to 2.45 % over the 15 points.
- startup: every ratio within 0.99994 (ff_rlo, -40 C) to 1.00008 (ss_rhi, 27 C) (limits 0.95
  and 1.05).

The bias current at 1.2 V: `canvey predict` (I of MB1, tables, commit 16d630f) against the
bias bench's `ibias_ua` (the IBM copy at 0.6 V, extracted, same run):

| corner | temp C | predicted uA | simulated uA | error % |
|---|---|---|---|---|
| tt | -40 | 0.869 | 0.799 | +8.7 |
| tt | 27 | 1.266 | 1.220 | +3.8 |
| tt | 125 | 2.075 | 2.056 | +0.9 |
| ff_rlo | -40 | 1.060 | 1.012 | +4.8 |
| ff_rlo | 27 | 1.541 | 1.509 | +2.1 |
| ff_rlo | 125 | 2.487 | 2.496 | -0.4 |
| ff_rhi | -40 | 0.782 | 0.733 | +6.7 |
| ff_rhi | 27 | 1.124 | 1.096 | +2.5 |
| ff_rhi | 125 | 1.806 | 1.814 | -0.4 |
| ss_rlo | -40 | 0.978 | 0.891 | +9.7 |
| ss_rlo | 27 | 1.461 | 1.389 | +5.2 |
| ss_rlo | 125 | 2.426 | 2.385 | +1.7 |
| ss_rhi | -40 | 0.694 | 0.630 | +10.3 |
| ss_rhi | 27 | 1.051 | 0.989 | +6.3 |
| ss_rhi | 125 | 1.755 | 1.710 | +2.6 |

## Open (signoff/pending)

- `canvey size --bias`, with the predicted move over 1.08..1.32 V (to be sized under 2.5 %).
- The start-up pull-up MS3 draws 0.29 uA at the operating point (predicted, tt, 27 C,
  1.2 V), 24 % of the bias current, against the plan's 1 %.
- The faults rppd_short and startup_removed. A first rppd_short patch that painted Metal1
  over the rppd's whole guard-ring box merged other nets as well (the bias nets' names were
  gone from the extraction, and the bench's nodesets then stopped ngspice): it was not kept.
- Time: a startup run on the extracted cell takes some 4.6 min (the 1 ms ramp at steps of
  at most 0.2 us, which the ramp needs at ss_rhi, -40 C), so the row's 15 runs add about
  10 min to sign-off on 8 cores; on 2 cores, by that count, sign-off would pass the 40 min of
  architecture section 5.
