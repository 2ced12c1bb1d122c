#!/bin/bash
# bench bias as signoff's script bench, one run a corner and temperature
set -euo pipefail

root=$PWD
deck=$root/build/benches/bias.spice
start_vdd=1.08  # the sweep's first point, whose op the nodesets must fit

for name in SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
  if [ -z "${!name:-}" ]; then
    echo "bias.sh: $name is not set"; exit 1
  fi
done
if ! grep -qix '\.control' "$deck" 2> /dev/null; then
  echo "bias.sh: $deck is missing or holds no .control block (make netlist)"; exit 1
fi
cd "$SIGNOFF_DIR"

# the deck is written first, so that its time stamp starts the run for make signoff-times;
# the bench's own models and copy of the cell are left out
{
  echo "* bias at $SIGNOFF_CORNER, $SIGNOFF_TEMP C, nodesets of $start_vdd V"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include nodeset.spice"
  awk 'NR == 1 { next }
       tolower($1) == ".subckt" { inside = 1 }
       inside { if (tolower($1) == ".ends") inside = 0; next }
       tolower($1) == ".lib" { next }
       { print }' "$deck"
} > run.sp

(cd "$root" && build/venv/bin/python -m canvey nodeset --corner "$SIGNOFF_CORNER" --temp "$SIGNOFF_TEMP" \
  --vdd $start_vdd --netlist "$SIGNOFF_NETLIST" --out "$SIGNOFF_DIR/nodeset.spice") > nodeset.log

status=0
ngspice -b run.sp > run.log 2>&1 || status=$?
cat run.log

# ngspice can go on after an error in the deck, so its log is read too
if grep -qE '^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|no such command' run.log; then
  echo "bias.sh: ngspice reported an error"; exit 1
fi
exit $status
