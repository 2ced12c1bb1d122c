Second review of the plan: cases and what became of them
=========================================================

Cases from the second review of the plan (issue 7), each run as the shortest
simulation that shows it, on the first-cut cell of issue 2. "Held" means the case
is true of the plan as written.

1. The CMRR budget leaves out the output conductance of the X and W stages.
   Held. An uncascoded X output stage draws goX times the common mode, and ZP3
   copies it. Run: an ngspice .op of the cell in the app set-up at tt, 1.08 V,
   27 C, on the schematic of commit cb7fd84 (a scratch deck, not in the
   repository; the X stage's sizes are unchanged since). The X stage's drain conductances are
   gds_p + gds_n = 7.9 uS with no cascode (R2 goX = 1.6e-2 at R2 = 2 kOhm). With
   the first cut's cascodes, it is gds gds_c / gm_c = 0.30 uS (6.1e-4).
   Fixed in part: the X and W output devices are cascoded, and so are their
   copies (design/ofcc_buf.sch). The 6.1e-4 left is still most of the 9.5e-4
   budget. The term R2 (goX3 + goW3) goes into the CMRR equation, prediction and
   budget of step 6. Still open: signoff/pending row canvey:cmrr-gox.

2. No row checks a usable signal range.
   Held. Every row is small-signal at the operating point. Not built yet: a range
   bench that sweeps the X and W current and the Y, W and ZP voltage at 1.08 V at
   every corner, holding beta, alpha and gamma to 3 %, with the overshoot steps
   repeated at the range ends. Rule for it: the range is stated in the datasheet
   first, and the bench holds the cell to it. Listed: canvey:range.

3. The amplifier loads W1 more heavily than the step bench does.
   Held. Fixed in the step bench: in both current-step cases, W also drives
   2 kOhm to VMID, the second stage's R2 (benches/step.sch). Not built yet: the
   transient of the three-cell amplifier with differential and common-mode current
   steps (step 6). Listed: canvey:ia-transient.

4. alpha and gamma are checked only at RF = 1 kOhm.
   Held for the plan. Fixed: the app bench now prints alpha_rf10k and
   gamma_rf10k, and signoff/ofcc.toml holds them to 0.97..1.03 at every corner
   as the project's own rows. Run: sign-off of commit 8207d28 (`bash .ci/run`),
   extracted cell, 45 points: alpha_rf10k 1.0014 to 1.0103, gamma_rf10k 0.9863
   to 1.0132. The first sign-off run of the cell, with shorter cascode-bias
   diodes, gave gamma_rf10k 1.0468 at ff, rppd high, -40 C, 1.32 V: the mirrors'
   drain-source voltage there was at the edge of saturation. The longer diodes of
   commit dbc05aa mended it.
