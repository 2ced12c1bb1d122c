# Review table

The fourteen faults of the plan found in the design review ("Design review of the plan",
D1 to D14), each with the test or run of this project that covers it. "open: step N" names
the step of the order of work (architecture, section 12) that must show it. "issue 2: run
pending" marks what the first cut of the cell covers; the lead fills in the run (commit and
command) and its figures.

| fault | the fault, in short | covered by |
|---|---|---|
| D1 | a start-up bench whose DC reference can sit on the zero-current state passes a dead bias | open: step 4 |
| D2 | overshoot read at X alone, at one RF, hides ringing at W and ZP | issue 2: run pending (step bench: worst of X, W, ZP over four cases, at 45 points); margins at every corner: open: step 5 |
| D3 | a 100 uA typical budget grows to 170 to 180 uA at the worst corner | issue 2: run pending (idd at all 45 points); predicted sums per corner: open: step 3 |
| D4 | the CMRR budget left out the input pair's own common-mode term and its tail headroom | open: step 6 |
| D5 | the swapped_tables fault was caught by the table loader, not by predict-check | open: step 2 (loader tests), step 3 (the fault) |
| D6 | the CMRR budget left out R2/Zt3, OFCC3's finite transimpedance | open: step 3 (predicted Zt0), step 6 |
| D7 | a plain pair with one output stage gives 44 to 60 dB of loop gain, not 74 dB | open: step 3 (predicted T against ngspice), step 6 |
| D8 | an uncascoded Zt node gives under 200 kOhm at 125 C | issue 2: run pending (zt0 at all 45 points); `canvey size` refusal: open: step 3 |
| D9 | the first table grid took 13 min and 1 GB on every CI run | open: step 2 |
| D10 | `make test` under 10 min could not hold a 40 min sign-off | issue 2: run pending (`make check` and `make signoff` apart, `make test` both; .ci/run prints each part's minutes) |
| D11 | ZP and ZN copy the W-stage current, so the first supply budget summed to 155 uA | issue 2: run pending (idd at all 45 points); sums by branch: open: step 3 |
| D12 | a source-follower W stage has no drain room at 1.08 V, and simple mirrors miss alpha and gamma | issue 2: run pending (alpha and gamma at all 45 points) |
| D13 | predict-check gated 1 - beta from loop gain alone, and so failed a correct design | open: step 3 |
| D14 | the bias bench measured IBM's own drain move, and long L alone misses 2.5% | open: step 4 |
