# spec/

table.md and values.csv are written by `signoff run signoff/ofcc.toml`, which leaves them in
build/signoff/ofcc/spec/, and `make signoff` copies them here. They are generated files and
must not be edited.

The overshoot row's figure is the step bench's: the overshoot of the rising edge of a 10 mV
step at Y. Smaller steps and the falling edge ring more: a 1 mV step overshoots by more than
20 % at ss_rhi, -40 C (1.08 and 1.2 V, both edges) and ff_rhi, -40 C, 1.32 V (its falling
edge), and the falling edge of the 10 mV step by more than 20 % already at tt, 27 C (Sizing
and predictions, section The overshoot row).

The committed copies come from the sign-off of `bash .ci/run` on a fresh clone of commit
5562a50 (extracted cell with cascode compensation, 8 cores). Every binding row of the
specification is met at all its points except cmrr, which is listed in signoff/pending with
the stretch rows, the project's three range rows and its row ia_settle. cmrr and the range
rows have no line here, since signoff writes none of a row's points where one of its runs
gave no value. Six samples of bench ia had not settled after the small step and printed no
`cmrr_db`, and at tt, ff_rlo, ss_rlo and ss_rhi, -40 C a run of bench range held an ngspice
error. The benches' own figures of that run, in their logs, are 8 of the 34 printed CMRRs
under 60 dB (worst 37.93 dB, sample 16), linear 1 uA at worst (ff_rhi, -40 C) and precision
1 uA (ff_rhi, -40 and 125 C, ff_rlo, 125 C).

signoff extracts the layout anew on each run, and its RC netlists split nets differently from
run to run, so the last digits of a figure can move between runs.
