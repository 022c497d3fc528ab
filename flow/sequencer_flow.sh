#!/bin/sh
# sh flow/sequencer_flow.sh: the stock flow in build/flow, then slack and route violations
# sh flow/sequencer_flow.sh --netlist WORK: the stock flow in WORK, then the final netlist's path
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
report=1
work=$root/build/flow
if [ "${1:-}" = "--netlist" ]; then
  report=0
  work=${2:?usage: sequencer_flow.sh --netlist WORK}
fi
case $work in /*) ;; *) work=$PWD/$work ;; esac

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
# yosys-abc hangs where TERM is unset or dumb and TMPDIR is long
export TMPDIR=/tmp
# the flow runs the same from the project's make and from signoff
unset MAKEFLAGS MFLAGS MAKELEVEL
cores=${NUM_CORES:-$(nproc)}

fail() {
  echo "sequencer_flow: $*" >&2
  exit 1
}

for tool in make yosys openroad klayout; do
  command -v $tool > /dev/null || fail "$tool not found"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow in $FLOW_HOME"

# a fresh folder each run, so no figure comes from an earlier run
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  fail "the flow failed, see $work/flow.log"
fi
results=$work/results/ihp-sg13g2/dubhe_sequencer/base
[ -s "$results/6_final.v" ] || fail "the flow wrote no $results/6_final.v"

if [ $report = 0 ]; then
  echo "$results/6_final.v"
  exit 0
fi

if ! RESULTS_DIR=$results FIGURES=$work/figures.txt \
    openroad -exit -no_init -threads "$cores" "$root/flow/report.tcl" > report.log 2>&1; then
  tail -n 20 report.log >&2
  fail "the report failed, see $work/report.log"
fi
for name in setup_slack_ns hold_slack_ns route_violations; do
  grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?\$" figures.txt || fail "no figure $name in $work/figures.txt"
done
cat figures.txt
