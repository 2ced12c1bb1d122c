# spec/

table.md and values.csv are written by `signoff run signoff/ofcc.toml` (signoff leaves them
in build/signoff/ofcc/spec/; `make signoff` copies them here). Generated files: do not edit.

The committed copies come from the sign-off run of commit 21e487c, made by `bash .ci/run`
(which runs `make test`, so `make signoff`) in a fresh clone on 2026-12-25: verdict
SIGNOFF OPEN, every binding row with a bench met at 45 points after extraction.
signoff extracts the layout anew on each run and its RC netlists differ from run to run
in how nets are split, so the last digits of a figure may move between runs (idd at
ff_rlo, 125 C, 1.32 V: 135.28 uA in the run of 8207d28, 135.27 uA in this one).
