# Review table

The fourteen faults of the plan found in the design review ("Design review of the plan",
D1 to D14), each with the test or run of this project that covers it. "open: step N" names
the step of the order of work (architecture, section 12) that must show it. "issue 2" marks what
the first cut of the cell covers, with the run that showed it. Figures are from the sign-off
run of commit 8207d28 (`bash .ci/run`, which runs `make signoff`): spec/table.md and
spec/values.csv, on the extracted cell (Magic RC) at 45 points, five corners by 1.08 / 1.2 /
1.32 V by -40 / 27 / 125 C. "step 3" marks what the sized cell covers (`canvey size` on commit
9d1305a), with its run.

| fault | the fault, in short | covered by |
|---|---|---|
| D1 | a start-up bench whose DC reference can sit on the zero-current state passes a dead bias | step 4: benches/startup.sch: the reference is an op with the on-state's nodesets, both currents are printed, and the run is void where the reference is under 0.34 uA (at most 64 % of the smallest predicted IBM current); its pick and floor are tested on a fixture (tests/test_bias_benches.py); after extraction at 15 points (1.08 V) the ratio lies within 0.99968..1.0001 (sign-off run of commit 2d027dc, `make signoff`); the start-up branch draws at most 0.35 % of Iref at the operating point (schematic, ff_rhi, -40 C, 1.32 V); the fault startup_removed fails spec:startup at 5 of 15 points (same run) |
| D2 | overshoot read at X alone, at one RF, hides ringing at W and ZP | issue 2: the step bench takes the worst of X, W and ZP over four cases (10 mV at Y, 1 uA into X with 2 kOhm at W; RF 1 and 10 kOhm), at 45 points: worst 15.8 % at ss_rhi, -40 C, 1.08 V (X, 10 mV at Y, RF = 1 kOhm); the worst pick is tested in tests/test_step_pick.py; margins at every corner: open: step 5 |
| D3 | a 100 uA typical budget grows to 170 to 180 uA at the worst corner | issue 2: idd at 45 points after extraction (first cut 135.3 uA worst); step 3: `canvey predict --all` prints idd by branch at the 45 points, and `canvey size` refuses a sizing whose predicted idd passes 150 uA at any of them (it found K = 4 at 170 uA predicted and K = 3 at 130.8 uA, ff_rlo, 125 C, 1.32 V); the sized cell after extraction: 132.5 uA worst (ff_rlo, 125 C, 1.32 V), 60.8 uA at tt, 27 C, 1.2 V in ngspice against 59.1 uA predicted (sign-off run and `make predict-check` of commit 9d1305a) |
| D4 | the CMRR budget left out the input pair's own common-mode term and its tail headroom | open: step 6 |
| D5 | the swapped_tables fault was caught by the table loader, not by predict-check | step 2, the loader's part: tests/test_tables.py fails a load of a missing, garbled or half-written file, one that lacks a field, and one of another type, corner or temperature (asked, or as ngspice reported it); step 3: tests/faults/swapped_tables.patch swaps the type-to-table map of canvey.predict after both tables load, and signoff's faults check found `make predict-check` failing on it with 'prediction outside 20%' and passing without it (sign-off run of commit 9d1305a) |
| D6 | the CMRR budget left out R2/Zt3, OFCC3's finite transimpedance | open: step 3 (predicted Zt0), step 6 |
| D7 | a plain pair with one output stage gives 44 to 60 dB of loop gain, not 74 dB | step 3: cascoded folded first stage; T predicted 99.2 dB at tt, 27 C, 1.08 V (`canvey predict --vdd 1.08`, commit 9d1305a); against ngspice at 1.2 V (`make predict-check`): 88,940 predicted, 55,010 simulated at tt (the prediction 1.6 to 1.9 times high at tt and ff, within 1 % at ss; T is printed, not gated); the amplifier's check: open, step 6 |
| D8 | an uncascoded Zt node gives under 200 kOhm at 125 C | issue 2: the Zt node is cascoded; step 3: `canvey size` refuses a sizing with a cascode or tail out of saturation at 1.08 V (tests/test_predict_sizing.py, a refused case naming x1.xbx.xmnc1) and predicts Zt0 at 45 points; the sized cell after extraction: 378.2 kOhm worst (ff_rlo, 125 C, 1.32 V; sign-off run of commit 9d1305a, spec/table.md) |
| D9 | the first table grid took 13 min and 1 GB on every CI run | step 2: 4 VSB values, 7 L values, float32, one ngspice process a type, corner and temperature with alterparam loops; `make bench-tables` on commit aee24d2: 1,469,664 points in 13.0 s on 2 workers, 50.3 MB (docs/tables.md); `make tables` remakes them only when the sweep deck, canvey/tables.py or the kit's MOS files change |
| D10 | `make test` under 10 min could not hold a 40 min sign-off | issue 2: `make check` (pytest) and `make signoff` apart, `make test` runs both, .ci/run prints each part's minutes; tests/test_flow.py holds the verdict handling |
| D11 | ZP and ZN copy the W-stage current, so the first supply budget summed to 155 uA | issue 2: W stage at 4 units, ZN inner branches at a quarter scale; step 3: `canvey predict` prints idd by branch (tt, 27 C, 1.2 V on commit 9d1305a: X stage 14.7 + 4.6 uA, W stage 14.7 + 4.6 uA, ZP 4.6 uA, ZN branches 6.9 uA, Zt copy 1.2 uA, bias and its distribution 7.6 uA, start-up 0.3 uA; 59.1 uA in all) |
| D12 | a source-follower W stage has no drain room at 1.08 V, and simple mirrors miss alpha and gamma | issue 2: common-source W devices in a local loop with cascodes, cascoded ZP and ZN copies; at 45 points alpha 1.0007..1.0028, gamma 0.9837..1.0112, and at RF = 10 kOhm alpha 1.0014..1.0103, gamma 0.9863..1.0132 |
| D13 | predict-check gated 1 - beta from loop gain alone, and so failed a correct design | step 3: `make predict-check` gates ID and gm of every device, beta, alpha, gamma and Zt0 at 20 % (tests/test_predict_check.py: 19.9 % passes, 20.1 % fails) and holds 1 - beta and 1 - alpha to 5e-4 absolute as a listed miss only; on commit 9d1305a at tt, ff, ss: 0 of 417 outside, largest 9.5 %, no miss (1 - beta: 1.3e-5 predicted, -8.4e-5 simulated at tt) |
| D14 | the bias bench measured IBM's own drain move, and long L alone misses 2.5% | step 4: benches/bias.sch holds IBM at a fixed 0.6 V and sweeps VDD 1.08..1.32 V; MB2 is cascoded (MB2C) and so is IBM; `canvey size --bias` predicts the move at 15 points and refuses one over 2.5 % (K = 3: 2.53 %; K = 4: 1.93 %, commit 8d0f2b4); after extraction the worst move is 1.91 % (ss_rhi, -40 C) against the 5 % limit (sign-off run of commit 2d027dc); the fault rppd_short (a strap along one rppd bar) must fail spec:ibias_dev (docs/bias.md) |
