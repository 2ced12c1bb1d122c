# Review table

The fourteen faults of the plan found in the design review ("Design review of the plan",
D1 to D14), each with the test or run of this project that covers it. "open: step N" names
the step of the order of work (architecture, section 12) that must show it. "issue 2" marks what
the first cut of the cell covers, with the run that showed it. Figures are from the sign-off
run of commit 8207d28 (`bash .ci/run`, which runs `make signoff`): spec/table.md and
spec/values.csv, on the extracted cell (Magic RC) at 45 points, five corners by 1.08 / 1.2 /
1.32 V by -40 / 27 / 125 C.

| fault | the fault, in short | covered by |
|---|---|---|
| D1 | a start-up bench whose DC reference can sit on the zero-current state passes a dead bias | open: step 4 |
| D2 | overshoot read at X alone, at one RF, hides ringing at W and ZP | issue 2: the step bench takes the worst of X, W and ZP over four cases (10 mV at Y, 1 uA into X with 2 kOhm at W; RF 1 and 10 kOhm), at 45 points: worst 15.8 % at ss_rhi, -40 C, 1.08 V (X, 10 mV at Y, RF = 1 kOhm); the worst pick is tested in tests/test_step_pick.py; margins at every corner: open: step 5 |
| D3 | a 100 uA typical budget grows to 170 to 180 uA at the worst corner | issue 2: idd at 45 points, 135.3 uA worst (ff_rlo, 125 C, 1.32 V), 57.6 uA at tt, 27 C, 1.2 V (the 80 uA aim of architecture section 5 holds); predicted sums per corner: open: step 3 |
| D4 | the CMRR budget left out the input pair's own common-mode term and its tail headroom | open: step 6 |
| D5 | the swapped_tables fault was caught by the table loader, not by predict-check | step 2, the loader's part: tests/test_tables.py fails a load of a missing, garbled or half-written file, one that lacks a field, and one of another type, corner or temperature (asked, or as ngspice reported it); the reported temperature is stored in each table (docs/tables.md); the fault's patch, which swaps the type-to-table map after loading: open: step 3 |
| D6 | the CMRR budget left out R2/Zt3, OFCC3's finite transimpedance | open: step 3 (predicted Zt0), step 6 |
| D7 | a plain pair with one output stage gives 44 to 60 dB of loop gain, not 74 dB | open: step 3 (predicted T against ngspice), step 6 |
| D8 | an uncascoded Zt node gives under 200 kOhm at 125 C | issue 2: the Zt node is cascoded; zt0 at 45 points, 248.5 kOhm worst (ff_rlo, 125 C, 1.32 V); `canvey size` refusal: open: step 3 |
| D9 | the first table grid took 13 min and 1 GB on every CI run | step 2: 4 VSB values, 7 L values, float32, one ngspice process a type, corner and temperature with alterparam loops; `make bench-tables` on commit aee24d2: 1,469,664 points in 13.0 s on 2 workers, 50.3 MB (docs/tables.md); `make tables` remakes them only when the sweep deck, canvey/tables.py or the kit's MOS files change |
| D10 | `make test` under 10 min could not hold a 40 min sign-off | issue 2: `make check` (pytest) and `make signoff` apart, `make test` runs both, .ci/run prints each part's minutes; tests/test_flow.py holds the verdict handling |
| D11 | ZP and ZN copy the W-stage current, so the first supply budget summed to 155 uA | issue 2: W stage at 4 units, ZN inner branches at a quarter scale; idd as under D3; sums by branch: open: step 3 |
| D12 | a source-follower W stage has no drain room at 1.08 V, and simple mirrors miss alpha and gamma | issue 2: common-source W devices in a local loop with cascodes, cascoded ZP and ZN copies; at 45 points alpha 1.0007..1.0028, gamma 0.9837..1.0112, and at RF = 10 kOhm alpha 1.0014..1.0103, gamma 0.9863..1.0132 |
| D13 | predict-check gated 1 - beta from loop gain alone, and so failed a correct design | open: step 3 |
| D14 | the bias bench measured IBM's own drain move, and long L alone misses 2.5% | open: step 4 |
