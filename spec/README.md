# spec/

table.md and values.csv are written by `signoff run signoff/ofcc.toml`, which leaves them in
build/signoff/ofcc/spec/, and `make signoff` copies them here. They are generated files and
must not be edited.

The committed copies come from the spec stage of `bash .ci/run` on a fresh clone of commit
eceff61 (extracted cell). That run was stopped in its faults stage, since the fault
half_w_input, planted then, would have run for some two hours (doc/cmrr.md); the spec stage
had ended. Every binding row that has a bench is met at all its points except overshoot and
cmrr, which are listed in signoff/pending with the stretch row ad.

signoff extracts the layout anew on each run, and its RC netlists split nets differently from
run to run, so the last digits of a figure can move between runs.
