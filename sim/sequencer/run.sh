#!/bin/sh
# runs the sequencer deck by hand: sh sim/sequencer/run.sh (from the project root)
set -e
here=$(cd "$(dirname "$0")" && pwd)
out="$here/../../build/sim_sequencer"
mkdir -p "$out"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}" PDK=ihp-sg13g2
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$out/"
sed "s|\.\./\.\./rtl/|$here/../../rtl/|" "$here/sequencer_tt.sp" > "$out/sequencer_tt.sp"
cd "$out"
ngspice -b sequencer_tt.sp > sequencer_tt.log 2>&1
grep -E '^(edge|E[0-9])|_ns =|failures =|iso_min|hdr_min' sequencer_tt.log
