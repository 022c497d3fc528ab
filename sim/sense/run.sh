#!/bin/sh
# runs a study deck by hand: sh sim/sense/run.sh gate_tunnel (from the project root)
set -e
here=$(cd "$(dirname "$0")" && pwd)
deck=${1:-gate_tunnel}
out="$here/../../build/sim_sense"
mkdir -p "$out"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}" PDK=ihp-sg13g2
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$out/"
sed "s|\.\./\.\./build/|$here/../../build/|" "$here/$deck.sp" > "$out/$deck.sp"
cd "$out"
ngspice -b "$deck.sp" > "$deck.log" 2>&1
grep -E "^(corner|vg |vddp )" "$deck.log"
