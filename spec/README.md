# spec/

table.md and values.csv are written by `signoff run signoff/ofcc.toml` (signoff leaves them
in build/signoff/ofcc/spec/; `make signoff` copies them here). Generated files: do not edit.

The committed copies come from the sign-off run of commit 8207d28, made by `bash .ci/run`
(which runs `make test`, so `make signoff`) in a fresh clone on 2026-12-24: verdict
SIGNOFF OPEN, every binding row with a bench met at 45 points after extraction.
