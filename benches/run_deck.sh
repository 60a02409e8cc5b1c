#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_deck.sh
# One ngspice deck in its own run folder
# ---------------------------------------------------------------------------
#
# benches/run_deck.sh DECK FOLDER [FILE ...]  -> FOLDER/figures holds its
# "name = value" lines; each FILE is copied beside the deck

set -euo pipefail
deck=$1 folder=$2
shift 2
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice

rm -rf "$folder"
mkdir -p "$folder"
cp "$deck" "$@" "$folder/"
cp "$kit/.spiceinit" "$folder/"
cd "$folder"

# one thread a run
export OMP_NUM_THREADS=1 PDK=ihp-sg13g2
# stderr apart: written unbuffered into the same file, its notes can split
# a figure line of the buffered stdout
ngspice -b "$(basename "$deck")" > run.log 2> run.err || { echo "ngspice failed on $deck" >&2; exit 1; }
# ngspice goes on past a line it cannot read, so such a warning fails the run
refused='^ *(error|warning)|fatal|ignored|could not find|unknown (subckt|model|parameter)|not found'
# The kit's rppd (r3_cmc through OSDI) reports V(i,c) above vmax, 9.9e9 V,
# on the Newton steps of gmin stepping, far from the solution. That one
# message is let through, and every other warning still fails the run.
rppd_body='V\(i[12],c\) voltage is greater than specified by vmax'
complaints=$(cat run.log run.err | grep -iE "$refused" | grep -vE "$rppd_body" || true)
if [ -n "$complaints" ]; then
    echo "ngspice complained about $deck:" >&2
    echo "$complaints" | head -3 >&2
    exit 1
fi

# every figure must be one number; ngspice writes small ones as 1.2E-05
figure='^[a-z_0-9]+ = -?[0-9.]+([eE][-+]?[0-9]+)?$'
grep -E '^[a-z_0-9]+ = ' run.log > figures.tmp || { echo "no figures in $deck" >&2; exit 1; }
if grep -vqE "$figure" figures.tmp; then
    echo "unparsed figure in $deck:" >&2
    grep -vE "$figure" figures.tmp >&2
    exit 1
fi
mv figures.tmp figures
