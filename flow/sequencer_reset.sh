#!/bin/sh
# sh flow/sequencer_reset.sh: the flow in build/sequencer_reset/flow, then the reset test on its 6_final.v
# sh flow/sequencer_reset.sh NETLIST [WORK]: the reset test on that netlist, in WORK
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${2:-$root/build/sequencer_reset}
: "${PDK_ROOT:=/opt/pdk}"
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
  echo "sequencer_reset: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v $tool > /dev/null || fail "$tool not found"
done
for model in sg13g2_stdcell.v sg13g2_udp.v; do
  [ -f "$models/$model" ] || fail "no cell model $models/$model"
done

rm -rf "$work"
mkdir -p "$work"
if [ $# -ge 1 ]; then
  netlist=$1
else
  netlist=$(sh "$root/flow/sequencer_flow.sh" --netlist "$work/flow") || fail "the flow failed"
fi
[ -s "$netlist" ] || fail "no netlist $netlist"

# the kit's models have ifnone edge paths, which Icarus skips with a 'sorry' and builds on
if ! iverilog -g2012 -o "$work/reset.vvp" "$root/flow/sequencer_reset.sv" "$netlist" \
    "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" > "$work/iverilog.log" 2>&1; then
  grep -v 'sorry: ifnone' "$work/iverilog.log" | tail -n 20 >&2
  fail "Icarus failed to build the test, see $work/iverilog.log"
fi
if ! vvp -n "$work/reset.vvp" > "$work/vvp.log" 2>&1; then
  tail -n 20 "$work/vvp.log" >&2
  fail "Icarus failed to run the test, see $work/vvp.log"
fi
grep -v '\$finish called' "$work/vvp.log"
grep -Eq '^unknown_outputs = [0-9]+$' "$work/vvp.log" || fail "no figure unknown_outputs in $work/vvp.log"
