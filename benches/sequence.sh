#!/usr/bin/env bash
# Runs the controller's sequence decks at tt on its netlist, one ngspice thread a deck, and
# prints each deck's errors and tank cycles.
set -euo pipefail
root=build/controller
jobs=${JOBS:-4}
decks=$(ls $root/benches/sequence_*.sp 2>/dev/null) || true
[ -n "$decks" ] || { echo "sequence: no deck under $root/benches (make controller)"; exit 1; }
for deck in $decks; do
    name=$(basename "$deck" .sp)
    folder=$root/$name
    rm -rf "$folder"
    mkdir -p "$folder"
    cp "$deck" "$folder/deck.sp"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
    echo "set num_threads=1" >> "$folder/.spiceinit"
done
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
for deck in $decks; do basename "$deck" .sp; done |
    xargs -P "$jobs" -I{} sh -c 'cd "$0/{}" && start=$(date +%s) && { ngspice -b deck.sp > run.out 2>&1 || true; } && echo $(( $(date +%s) - start )) > seconds' "$root"
status=0
for deck in $decks; do
    name=$(basename "$deck" .sp)
    if ! tclsh benches/sequence_figures.tcl "$root/$name" > "$root/$name/figures.out" 2>&1; then
        echo "$name: $(tail -1 "$root/$name/figures.out"), $(cat "$root/$name/seconds") s"
        status=1
        continue
    fi
    errors=$(sed -n 's/^errors = //p' "$root/$name/figures.out")
    echo "$name: errors $errors, cycles $(sed -n 's/^cycles = //p' "$root/$name/figures.out"), $(cat "$root/$name/seconds") s"
    grep '^#' "$root/$name/figures.out" || true
    [ "$errors" = 0 ] || status=1
done
exit $status
