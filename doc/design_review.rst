Design review: faults of the plan and what covers them
======================================================

Every fault found in the reviews of the plan is listed here with the case that fails, its
severity, the fix or the reason for none, and the test or run that covers it. D1 to D25 are
the faults of "Design review of the plan": D15 to D19 from its second round on the
amplifier's CMRR, D20 to D24 from its third round on step 7, and D25 found by measurement
after that round. C1 to C4 are the cases of the review of the plan held for issue 7, each
shown by the shortest simulation of the first-cut cell, and C5 was found on the amplifier in
transient.

Where the covering test or run is not built yet, the row names the step of the order of work
(architecture, section 12) that brings it and the key that stands on signoff/pending.
Measured figures are not repeated here. spec/table.md holds those of the committed sign-off
run, and spec/README.md names that run. doc/sizing.md, doc/bias.md and doc/tables.md hold
the others, each with the run that made it.

Severity is high where the fault would let a faulty cell pass sign-off unseen or make a
check fail a correct cell, medium where the plan as written would miss a limit that
sign-off then reports, and low where it costs only run time or disk space.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - D1
     - A start-up reference without a nodeset can settle on the zero-current state, so a
       dead bias reads a ratio of about 1 after the ramp.
     - high
     - The reference is an op with nodesets at the predicted on-state. The bench prints
       both absolute currents and voids the run under 0.34 uA of reference.
     - benches/startup.sch (spec:startup at 15 points) in every sign-off run, its pick and
       void floor in tests/test_bias_benches.py, and the project's fault startup_removed,
       which must fail spec:startup. Figures in doc/bias.md.
   * - D2
     - Overshoot read at X alone and at one RF hides ringing, which shows at W long before
       X and is worst at the smallest RF.
     - high
     - The step bench takes the worst of X, W and ZP over a 10 mV step at Y and a 1 uA step
       into X, each at RF = 1 and 10 kOhm.
     - benches/step.sch at 45 points in every sign-off run, and tests/test_step_pick.py for
       its pick. The row is met at every point after extraction since step 6 (Margins, and
       Sizing and predictions, section The overshoot row).
   * - D3
     - A budget of 100 uA typical grows to 170 to 180 uA at the worst corner.
     - medium
     - A lower typical budget (65 uA since D15), and the binding corner of each row found
       from the tables.
     - idd at 45 points in every sign-off run. `canvey predict --all` prints idd by branch
       at the 45 points, and `canvey size` refuses a sizing whose predicted idd passes
       150 uA at any of them.
   * - D4
     - The CMRR budget added to 1.1e-3 and left out OFCC3's input-pair term, and the pair's
       tail has little room with Y at 0.54 V.
     - medium
     - A budget of 9.5e-4 with the pair's term in it (architecture, section 6), and the
       NMOS pair in weak or moderate inversion.
     - Not built. The ia bench and its 40 samples come in step 5 (ofcc:spec:cmrr), and the
       tail in step 7 (canvey:tail).
   * - D5
     - The swapped_tables patch collided with the loader's type check, so the loader caught
       it and predict-check was never tested.
     - high
     - The patch swaps the type-to-table map after both tables load. The loader has its own
       cases for a wrong type, corner or temperature and a missing or garbled file, and it
       stores the temperature that ngspice reports.
     - tests/test_tables.py for the loader. signoff's faults check on
       tests/faults/swapped_tables.patch, caught with 'prediction outside 20%' in `.ci/run`
       on a fresh clone of commit 45aa568.
   * - D6
     - The CMRR budget left out OFCC3's finite transimpedance. X3 draws Vcm/Zt3, so the
       amplifier has 39.9 dB at Zt = 200 kOhm with R2 = 2 kOhm.
     - medium
     - R2/Zt3 is in the budget and the predictions. Its share is now part of
       R2 Ycm_zt3 / k <= 1e-4 (architecture, section 6).
     - `canvey predict --ia` predicts R2 Ycm_zt3 / k, and a one-cell ngspice deck in
       tests/test_ia.py holds it. With Cz from the Zt node to X since step 6 it is the Zt
       copies' output conductance alone, still over its share (canvey:zt-node-conductance).
   * - D7
     - A pair with a mirror load and one output stage gives 44 to 60 dB of loop gain.
     - medium
     - A cascoded folded first stage. The target is now 80 dB at 1 kHz (D18).
     - `make predict-check` holds T at 1 kHz to 20 % of ngspice's at tt, ff and ss, and
       `make loop-gain` measures it at tt, 27 C, 1.08 V on the schematic, where
       tests/test_predict_check.py holds it to at least 80 dB. The extracted cell's loop is
       not cut (canvey:loop-gain-extracted).
   * - D8
     - An uncascoded Zt node gives under 200 kOhm at 125 C.
     - medium
     - The cascoded Zt node is required, and `canvey size` refuses a sizing that leaves a
       cascode or tail out of saturation at 1.08 V.
     - zt0 at 45 points in every sign-off run, and the refused case of
       tests/test_predict_sizing.py, which names x1.xbx.xmnc1.
   * - D9
     - The first table grid (25 VSB steps, 10 L values) takes about 13 min and 1 GB on
       2 cores, rebuilt on every CI run.
     - low
     - VSB at 4 values, 7 L values, float32, and one ngspice process a type, corner and
       temperature with alterparam loops. `make tables` remakes the set only when the sweep
       deck, canvey/tables.py or the kit's MOS files change.
     - `make bench` prints the seconds and peak memory of the tables' build on 1 and 2 workers (doc/tables.md). The time holds.
       The size is over the plan's estimate of about 50 MB.
   * - D10
     - `make test` under 10 min could not hold a 40 min sign-off.
     - low
     - `make check` and `make signoff` run apart, `make test` runs both, and .ci/run prints
       the minutes of each part.
     - tests/test_flow.py for the verdict handling, and the minutes printed by each
       `.ci/run`.
   * - D11
     - ZP and ZN copy the W-stage current, so the first supply budget summed to 155 uA.
     - medium
     - A budget branch by branch, with the W stage at 4 units and the inner ZN branches at
       a quarter of it.
     - `canvey predict` prints idd by branch at each point, and idd is measured at 45 points
       in every sign-off run.
   * - D12
     - A source-follower W stage has no drain room at 1.08 V, and with simple mirrors
       alpha and gamma miss at ss, -40 C.
     - medium
     - Common-source W devices in a local loop with low-voltage cascodes, cascoded ZP copies
       and ZN mirror, and rf = 1 kOhm in design/ofcc.param.
     - alpha and gamma at 45 points in every sign-off run, and at RF = 10 kOhm too (C4).
   * - D13
     - predict-check gated 1 - beta predicted from loop gain alone, which misses the pair's
       common-mode term, so it failed a correct design.
     - high
     - ID and gm of every device, beta, alpha, gamma and Zt0 are gated at 20 %. 1 - beta and
       1 - alpha are held to 5e-4 absolute, and a miss is listed, not failed.
     - `make predict-check` in `make check` (doc/sizing.md gives its latest run), and
       tests/test_predict_check.py (19.9 % passes, 20.1 % fails, a miss past 5e-4 is listed).
   * - D14
     - The bias bench measured IBM's own drain move, and long L alone cannot bring the
       reference under 2.5 %.
     - high
     - The NMOS whose drain follows VDD (MB2, by MB2C) and IBM are cascoded, and the bench
       holds IBM at 0.6 V. `canvey size --bias` refuses a predicted move over 2.5 %.
     - ibias_dev at 15 points in every sign-off run, the bench's pick in
       tests/test_bias_benches.py, and the fault rppd_short, which must fail
       spec:ibias_dev. Figures in doc/bias.md.
   * - D15
     - The supply budget's corner factor is 2.13, not 1.75, so 80 uA typical becomes
       171 uA at the worst corner.
     - medium
     - At most 65 uA typical, with the new cascode-bias branches counted and the cut taken
       from the W stage.
     - `canvey predict` lists the supply current branch by branch at every corner, the new
       cascode-bias branches included, and `canvey size` refuses a sizing predicted over
       65 uA at tt, 27 C, 1.2 V. tests/test_predict_sizing.py holds the branches against
       bench app's op. The idd row at 45 points in every sign-off run.
   * - D16
     - Output stages with their own cascode bias break alpha and gamma unless their copies
       follow, since a copy whose drain sits lower carries 7 to 9 % less current.
     - medium
     - The ZP and ZN copies take their cascode gates from the W stage's bias lines and the
       Zt copies from the X stage's, at the same current density.
     - The output stages' own gates vcno and vcpo (design/ofcc_bias.sch), taken by the
       copies MZPC, MPPC, MQPC and MZNC, MPNC, MQNC2. alpha, gamma, alpha_rf10k and
       gamma_rf10k at 45 points in every sign-off run.
   * - D17
     - The PMOS capacitor between the Zt node and X sits near flat band, at 21 % of its oxide
       value, and extraction adds about 5 points of overshoot.
     - medium
     - The capacitor is chosen on the extracted step bench with the schematic at 14 % or
       less, and has its own line in the area budget.
     - Cz is 20 PMOS gates from the Zt node to X in an NWell of their own, chosen on the
       extracted step bench (Sizing and predictions, section The overshoot row), and `canvey size`
       takes a gate's capacitance from an ngspice C-V (benches/cz_cv.sp), which
       tests/test_predict_sizing.py holds against a transient ramp. Its rows in the layout
       are its line in the area budget (Margins, section Area).
   * - D18
     - The CMRR budget did not close. The loop-gain target differed between sections, the
       pair's term was counted twice, and the transimpedance mismatch of OFCC1 against
       OFCC2 was missing.
     - medium
     - One loop-gain target of 80 dB at 1 kHz, the equation with 1/(1 + T3) and the pair's
       term once, and the transimpedance mismatch in the budget with the Zt copies sized
       for it.
     - `canvey predict --ia` prints every term, and tests/test_ia.py holds each kind against
       bench ia or a one-cell ngspice deck (doc/cmrr.md). The 40 samples run in sign-off, and
       `make loop-gain` measures T at 1 kHz. Not built: the Zt copies sized for their
       mismatch (step 7) (canvey:cmrr-budget, canvey:predict-ia).
   * - D19
     - A cascoded tail under the NMOS pair has no room at ss, -40 C, 1.08 V, where the
       pair's source sits at 0.183 V.
     - medium
     - A single-device tail held by a replica or a regulating loop, or enough pair and
       mirror area, so that 1/CMRR_pair3 stays within its share at 3 sigma with Y3 below
       VMID by W2's swing.
     - Not built (canvey:tail, step 7, with the range bench and the 40 samples).
   * - D20
     - Every fault cannot fit in CI's hour. On 2 cores `.ci/run` took 57.6 to 61.4 min on the
       step 6 cell before half_w_input, the layout faults, range and ia_step, and signoff
       runs a fault's points one after another, so half_w_input's 40 samples at source
       stepping add some 4000 s. Nodesets that fit a fault would have its patch edit the
       bench that judges it.
     - low
     - Every bench and fault has a CPU-second line that sums to the hour on 2 cores (spec
       stage at most 2100 s, faults stage at most 1200 s of wall time). The ia bench takes
       its nodesets from a one-cell operating point of the cell under test, so no patch
       edits a bench.
     - `make signoff-times` prints each bench's runs and summed seconds and each fault's
       seconds after `make signoff` in every `make test`. Not built: the lines within the
       hour (canvey:ci-time), the ia bench's nodesets from the cell under test and
       half_w_input in the faults stage (ofcc:faults:half_w_input, step 7, second part).
   * - D21
     - The pair's share had two values, 1.5e-4 at one sigma in one section and 3.5e-4 at
       3 sigma in another. Sized to the first, the random part is 7.0e-4 and the total
       1.0e-3, exactly 60.0 dB.
     - medium
     - One value, 3.5e-4 at 3 sigma (1.17e-4 at one sigma). The step 6 cell's 5.5e-4 at one
       sigma needs a cut of 4.7 times.
     - `canvey predict --ia` prints the pair's term and bench ia measures `t_beta3` in each
       of the 40 samples (doc/cmrr.md). Not built: the tail's replica and the pair and
       mirror sized for the share (canvey:tail, canvey:cmrr-budget, step 7, second part).
   * - D22
     - The range row covered W3 but not W1. At R2 = R1 = 1 kOhm W1 carries its own R1
       current and R2's, so a balanced 10 uA differential input puts 15 uA plus the offset
       current through W1, while the row asked 10 uA plus 4 sigma.
     - medium
     - The input range is stated per input (each within +-5 uA), 4 sigma of the offset
       current is held to 10 uA, and the linear range at W and X is at least +-25 uA.
     - Bench range (benches/range.sch) with the rows linear_w_ua and linear_x_ua at 15 points
       in every sign-off run, its pick in tests/test_range_bench.py (Current and voltage
       ranges). Both rows are unmet (ofcc:spec:linear_w_ua, ofcc:spec:linear_x_ua).
   * - D23
     - A range of 3 % is some 300 times coarser than the CMRR needs. A sample whose offset
       current is twice W3's idle current raises R2 g_W3 past its share while beta, alpha
       and gamma stay within 3 %.
     - medium
     - A second, precision range over which R2 g_W and 1 - beta stay within their shares,
       which must hold 4 sigma of the offset current, and t_rest fitted against each
       sample's offset current.
     - The row precision_w_ua of bench range at 15 points in every sign-off run, unmet
       (ofcc:spec:precision_w_ua). Bench ia prints each sample's `ios_ua`, and `make
       ia-report` fits `t_rest` against it (The instrumentation amplifier and its CMRR, section
       Offsets).
   * - D24
     - Cross-corner misses would have blocked every release. gamma has 0.00487 of margin at
       ff_rhi, -40 C, 1.32 V, and a miss at sf or fs written on signoff/pending would stand
       against a cell that meets every row of the specification.
     - high
     - The cross corners are the datasheet's information, printed beside each limit, and
       not rows of signoff/pending.
     - Not built: the crossings run and the datasheet (canvey:crossings, canvey:datasheet,
       step 9).
   * - D25
     - The range as first written passes the cell that fails. On the nominal step 6 cell
       beta moves by under 1e-4 over -20 to +7.5 uA at W, yet in the amplifier's worst
       mismatch samples W1's PMOS output device is cut off and the W buffer's first stage
       sits near its rail.
     - high
     - The precision range also holds R1/Zt, the W follower's gain and each class-AB
       device's current (at least a tenth of idle), and the range bench runs once under
       mismatch at tt as information.
     - Bench range holds the precision range to R1/Zt, the W follower's gain and each output
       device's current (tests/test_range_bench.py), and its run under mismatch at tt is
       recorded in Current and voltage ranges, section Under mismatch. `make ia-report` names
       each amplifier sample whose W stage has left its idle point (tests/test_ia_runs.py).
   * - C1
     - The CMRR budget leaves out the output conductance of the X and W stages, which ZP3
       copies as if it were signal.
     - medium
     - The X and W output devices and their copies are cascoded (design/ofcc_buf.sch), and
       R2 (g_X3 + g_W3) has its own share in the budget of architecture section 6.
     - `canvey predict --ia` prints R2 (g_X3 + g_W3), and a one-cell ngspice deck holds it
       (tests/test_ia.py). Both output stages are cascoded on their own bias since step 6,
       and the term is still some 2.6 times its share (canvey:cmrr-gox).
   * - C2
     - No row checks a usable signal range, since every row is small-signal at the
       operating point.
     - high
     - A range bench at 1.08 V and every corner over the X and W currents and the Y, W and
       ZP voltages, holding beta, alpha and gamma to 3 %, with the steps repeated at the
       range ends. The datasheet states the range and the bench holds the cell to it.
     - Bench range at 15 points in every sign-off run, with the rows of D22 and D23, all
       unmet. It runs no transient, since ia_step and the step bench hold the loop's settling
       (canvey:ia-step).
   * - C3
     - The amplifier loads W1 more heavily than the step bench did.
     - high
     - In both current-step cases W also drives 2 kOhm to VMID, the second stage's R2
       (benches/step.sch). The three-cell amplifier gets a transient bench of its own.
     - The step bench in every sign-off run. The ia_step bench is not built
       (canvey:ia-step, step 7).
   * - C4
     - alpha and gamma are checked only at RF = 1 kOhm, while the copy error grows with RF.
     - high
     - The app bench prints alpha_rf10k and gamma_rf10k, held to 0.97 to 1.03 at every
       corner as the project's own rows (signoff/ofcc.toml).
     - Both rows at 45 points in every sign-off run.
   * - C5
     - Bench ia read CMRR in ac only, so an amplifier sample that oscillated (23 MHz) passed.
     - high
     - Cascode compensation holds the X follower's margin in a transimpedance stage.
       Unsettled samples fail cmrr.
     - Row ia_settle, 40 samples, every sign-off; tests/test_ia_bench.py.
