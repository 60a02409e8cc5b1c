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

# positions go to a scratch folder, because run_deck.sh empties the run folder
positions=$(mktemp -d)
trap 'rm -rf "$positions"' EXIT
tclsh "$here/offsets.tcl" "$quad_gds" "$line_gds" "$positions/unit_positions.inc"
"$root/benches/run_deck.sh" "$here/quad_gradient.sp" "$folder" "$positions/unit_positions.inc"
