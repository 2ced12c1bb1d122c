# spec/

table.md and values.csv are written by `signoff run signoff/ofcc.toml`, which leaves them in
build/signoff/ofcc/spec/, and `make signoff` copies them here. They are generated files and
must not be edited.

The committed copies come from the sign-off of `bash .ci/run` on a fresh clone of commit
d1e9979 (extracted cell with Cz in one NWell, 8 cores). Every binding row of the
specification is met at all its points except cmrr, which is listed in signoff/pending with
the stretch rows and the project's three range rows. Those three have no line here: at
ss_rlo and ss_rhi, -40 C a run of bench range held an ngspice error, and signoff voids such a
run and then writes none of the row's points. The bench's own figures of that run, in its
logs, are linear 1 uA at worst (ff_rhi, -40 C) and precision 1 uA (ff_rhi, -40 and 125 C).

signoff extracts the layout anew on each run, and its RC netlists split nets differently from
run to run, so the last digits of a figure can move between runs.
