# spec/

table.md and values.csv are written by `signoff run signoff/ofcc.toml` (signoff leaves them
in build/signoff/ofcc/spec/; `make signoff` copies them here). Generated files: do not edit.

The committed copies come from `signoff run signoff/ofcc.toml` on the tree of commit 16d630f
(the sized cell of `canvey size`, with the bias and startup benches), run in the working copy
on 2026-12-25: every binding row with a bench is met at its points after extraction but the
overshoot row, unmet at one of 45 points (22.28 % at ss_rhi, -40 C, 1.08 V) and listed in
signoff/pending.
signoff extracts the layout anew on each run and its RC netlists differ from run to run in
how nets are split, so the last digits of a figure may move between runs.
