#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# step.sh
# Run one build step, log it, check its output
# ---------------------------------------------------------------------------
#
# lib/step.sh CELL STEP OUTPUT LOG -- COMMAND ...

set -u
if [ $# -lt 6 ] || [ "$5" != "--" ]; then
    echo "usage: lib/step.sh CELL STEP OUTPUT LOG -- COMMAND ..." >&2
    exit 2
fi
cell=$1 step=$2 output=$3 log=$4
shift 5

mkdir -p "$(dirname "$output")" "$(dirname "$log")"
rm -f "$output"
printf '  %-8s %s\n' "$step" "$cell"
start=$EPOCHREALTIME

# the project's own error lines first, then the tool's last lines
if ! "$@" > "$log" 2>&1 < /dev/null; then
    grep '^felqo: ' "$log" >&2
    rest=$(grep -v -e '^ *$' -e '^felqo: ' "$log" | tail -n 6)
    if [ -n "$rest" ]; then
        echo "felqo: $cell: $step failed; the end of $log:" >&2
        printf '%s\n' "$rest" | sed 's/^/    /' >&2
    else
        echo "felqo: $cell: $step failed; see $log" >&2
    fi
    rm -f "$output"
    exit 1
fi
if [ ! -s "$output" ]; then
    echo "felqo: $cell: $step wrote no $output; see $log" >&2
    exit 1
fi

awk -v cell="$cell" -v step="$step" -v start="$start" -v end="$EPOCHREALTIME" \
    'BEGIN { printf "%-12s %-8s %6.1f s\n", cell, step, end - start }' >> "$(dirname "$log")/times"
