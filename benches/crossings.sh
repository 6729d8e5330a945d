#!/usr/bin/env bash
# Runs each bench of negres and the peak-memory bench of decision, the shortest of that cell,
# on the extracted cells at the corner crossings of signoff/crossing_corners.toml, one corner
# at a time, and prints each row's verdict there.
set -euo pipefail
out=build/crossings
rm -rf "$out"
mkdir -p "$out"
corners=$(sed -n '/^\[\[corner\]\]/,/^name/ s/^name = "\(.*\)"/\1/p' signoff/crossing_corners.toml)
[ -n "$corners" ] || { echo "crossings: no corner in signoff/crossing_corners.toml"; exit 1; }
status=0
for corner in $corners; do
    for bench in negres still powerup peakmem; do
        log=$out/$corner-$bench.out
        # signoff sim exits non-zero on a missed row too, so a run counts only by its row lines
        signoff sim signoff/crossing_corners.toml $bench --corner "$corner" --samples 0 > "$log" 2>&1 || true
        if ! grep -q '^row ' "$log"; then
            echo "crossings: signoff sim failed for $bench at $corner (see $log)"
            status=1
            continue
        fi
        grep '^row ' "$log" | sed "s/^/$corner: /"
        if grep -q '^row .*missed' "$log"; then
            status=1
        fi
    done
done
exit $status
