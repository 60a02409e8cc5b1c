#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# budget.sh
# Wall time of build, checks, tests and sign-off
# ---------------------------------------------------------------------------
#
# Run from the project root; the times go to build/budget/times.txt.

set -euo pipefail
out=build/budget

now() { echo "$EPOCHREALTIME"; }
took() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.1f", b - a }'; }

make clean > /dev/null
mkdir -p "$out"
exec > >(tee "$out/times.txt")

echo "# $(date -u +%Y-%m-%dT%H:%MZ) $(git rev-parse --short HEAD 2>/dev/null || echo unknown)$(git diff --quiet 2>/dev/null || echo +changes) on $(nproc) cores"

start=$(now)
make -j1 all > "$out/build.txt" 2>&1
echo "build all $(took "$start" "$(now)")"

start=$(now)
make -j1 checks > "$out/checks.txt" 2>&1
echo "checks all $(took "$start" "$(now)")"

start=$(now)
make -j1 study > "$out/study.txt" 2>&1
echo "study all $(took "$start" "$(now)")"

start=$(now)
tclsh tests/run.tcl > "$out/unit.txt" 2>&1
echo "unit all $(took "$start" "$(now)")"

cells=$(sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/qosc.toml | tr -d '",')
for cell in $cells; do
    config=$out/$cell.toml
    {
        echo 'include = "signoff/qosc.limits.toml"'
        echo '[library]'
        echo "cells = [\"$cell\"]"
        grep -E '^(layout|schematic) *=' signoff/qosc.toml
    } > "$config"
    for check in drc lvs pex; do
        start=$(now)
        if ! signoff run "$config" --only "$check" --out "$out/$cell.$check" > "$out/$cell.$check.txt" 2>&1; then
            echo "budget: $cell $check failed; see $out/$cell.$check.txt" >&2
            exit 1
        fi
        echo "$cell $check $(took "$start" "$(now)")"
    done
done

# the whole run is timed to its end; a FAIL or ERROR still fails the budget
start=$(now)
status=0
signoff run signoff/qosc.toml > "$out/signoff.txt" 2>&1 || status=$?
echo "signoff whole $(took "$start" "$(now)") $(tail -n 1 "$out/signoff.txt" | cut -d' ' -f1-2)"
exit $status
