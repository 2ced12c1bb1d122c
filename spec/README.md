# spec/

table.md and values.csv are written by `signoff run signoff/ofcc.toml`, which leaves them in
build/signoff/ofcc/spec/, and `make signoff` copies them here. They are generated files and
must not be edited.

The committed copies come from `signoff run signoff/ofcc.toml` on a fresh clone of commit
18b1a37 (extracted cell, `taskset -c 2-7`). Every binding row is met at all its points
except cmrr, which is listed in signoff/pending with the stretch rows. The run's faults stage
stopped on the fault startup_removed, whose patch no longer applied to layout/ofcc.tcl; the
patch was made anew on the next commit, and the spec stage had ended.

signoff extracts the layout anew on each run, and its RC netlists split nets differently from
run to run, so the last digits of a figure can move between runs.
