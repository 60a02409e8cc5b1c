#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh
# Quad gradient bench in its own run folder
# ---------------------------------------------------------------------------
#
# benches/matching/run.sh FOLDER [QUAD_GDS LINE_GDS]  -> FOLDER/figures

set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
folder=$1
quad_gds=${2:-$root/build/gds/hbt_quad.gds}
line_gds=${3:-$root/build/matching/gds/hbt_quad_line.gds}
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice

rm -rf "$folder"
mkdir -p "$folder"
tclsh "$here/offsets.tcl" "$quad_gds" "$line_gds" "$folder/unit_positions.inc"
cp "$here/quad_gradient.sp" "$kit/.spiceinit" "$folder/"
cd "$folder"

# one thread a run
export OMP_NUM_THREADS=1 PDK=ihp-sg13g2
ngspice -b quad_gradient.sp > run.log 2>&1 || { echo "ngspice failed on quad_gradient.sp" >&2; exit 1; }

# ngspice goes on past a line it cannot read, so such a warning fails the run
refused='^ *(error|warning)|fatal|ignored|could not find|unknown (subckt|model|parameter)|not found'
if grep -qiE "$refused" run.log; then
    echo "ngspice complained about quad_gradient.sp:" >&2
    grep -iE "$refused" run.log | head -3 >&2
    exit 1
fi

# every figure must be one number; ngspice writes small ones as 1.2E-05
number='-?[0-9.]+([eE][-+]?[0-9]+)?'
grep -E '^[a-z_0-9]+ = ' run.log > figures.tmp || { echo "no figures in quad_gradient.sp" >&2; exit 1; }
if grep -vqE "^[a-z_0-9]+ = $number\$" figures.tmp; then
    echo "unparsed figure in quad_gradient.sp:" >&2
    grep -vE "^[a-z_0-9]+ = $number\$" figures.tmp >&2
    exit 1
fi
mv figures.tmp figures
