Second review of the plan: cases and what became of them
=========================================================

Cases from the second review of the plan (issue 7), each run as the shortest
simulation that shows it, on the first-cut cell of issue 2. "Held" means the case
is true of the plan as written.

1. The CMRR budget leaves out the output conductance of the X and W stages.
   Held. An uncascoded X output stage draws goX times the common mode, and ZP3
   copies it. Run: operating point of the cell at tt, 1.08 V, 27 C, with the app
   set-up (scratch deck, first-cut sizes). The X stage's drain conductances are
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
   Held for the plan. Run: the app set-up with RF = 10 kOhm at five corners
   (tt 1.2 V 27 C; ss rhi 1.08 V -40 C and 125 C; ff rlo 1.32 V -40 C and
   125 C; scratch decks). alpha was 1.001 to 1.007 and gamma 0.988 to 1.020, so
   the cascoded copies hold it. The app bench now prints alpha_rf10k and
   gamma_rf10k at every corner, and signoff/ofcc.toml holds them to
   0.97..1.03 as the project's own rows.
