# spec/

table.md and values.csv are written by `signoff run signoff/ofcc.toml` (signoff leaves them
in build/signoff/ofcc/spec/; `make signoff` copies them here). Generated files: do not edit.

The committed copies come from `signoff run signoff/ofcc.toml` on commit 9d1305a (the sized
cell: design/ofcc.param written by `canvey size`), run in the working copy on 2026-12-25:
verdict SIGNOFF FAIL before signoff/pending listed the overshoot row, which is unmet at one of
45 points (22.28 % at ss_rhi, -40 C, 1.08 V); every other binding row with a bench is met at
45 points after extraction.
signoff extracts the layout anew on each run and its RC netlists differ from run to run in
how nets are split, so the last digits of a figure may move between runs.
