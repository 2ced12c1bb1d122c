# spec/

table.md and values.csv are written by `signoff run signoff/ofcc.toml`, which leaves them in
build/signoff/ofcc/spec/, and `make signoff` copies them here. They are generated files and
must not be edited.

The committed copies come from the sign-off run of commit 3a3fe49 (`make signoff` in a fresh
clone, extracted cell). Every binding row that has a bench is met at all its points except
overshoot. The overshoot row and the cmrr row, which has no bench yet,
are listed in signoff/pending.

signoff extracts the layout anew on each run, and its RC netlists split nets differently from
run to run, so the last digits of a figure can move between runs.
