#!/usr/bin/env bash
# negres at tt, 3.0 V, vdiff 1.5 V, extracted with parasitics "c" and with "rc": |Rin| from
# signoff sim, and the time of one tank cycle on one ngspice thread (a 12-cycle run less a
# 4-cycle run, over 8). Run from the project's root after make: bash benches/rc_point.sh
set -euo pipefail
out=build/rc_point
rm -rf "$out"
mkdir -p "$out"
TIMEFORMAT=%R

for parasitics in c rc; do
    config=$out/negres-$parasitics.toml
    sed "s/^parasitics = .*/parasitics = \"$parasitics\"/" signoff/tuner.toml > "$config"
    signoff sim "$config" negres --corner tt --at vdd=3.0 --at vdiff=1.5 --samples 0 > "$out/sim-$parasitics.out" 2>&1
    rin=$(sed -n 's/.*rin_kohm=\([0-9.]*\).*/\1/p' "$out/sim-$parasitics.out" | head -1)
    [ -n "$rin" ] || { echo "rc_point: no |Rin| at $parasitics (see $out/sim-$parasitics.out)"; exit 1; }
    run=$(ls -d build/signoff/negres-$parasitics.sim.negres/spec/negres/tt_vdd_3.0_vdiff_1.5)
    devices=$(grep -ci '^x.*sg13_hv_[np]mos' "$run/cells.spice" || true)
    capacitors=$(grep -ci '^c' "$run/cells.spice" || true)
    resistors=$(grep -ci '^r' "$run/cells.spice" || true)
    declare -A seconds
    for cycles in 4 12; do
        folder=$out/$parasitics-$cycles
        mkdir -p "$folder"
        cp "$run/cells.spice" build/signoff/negres-$parasitics.sim.negres/spice/.spiceinit "$folder/"
        sed "s/^\.tran 80n 32u 0/.tran 80n $((cycles * 8))u 0/" "$run/run.sp" > "$folder/run.sp"
        seconds[$cycles]=$( { time (cd "$folder" && ngspice -b run.sp > run.log 2>&1); } 2>&1 )
        grep -q '^rin_kohm' "$folder/run.log" || { echo "rc_point: ngspice failed in $folder"; exit 1; }
    done
    cycle=$(echo "(${seconds[12]} - ${seconds[4]}) / 8" | bc -l)
    printf 'parasitics %-2s: |Rin| %s kOhm; %s MOS, %s C, %s R; %.3f s a tank cycle (4 cycles %s s, 12 cycles %s s)\n' \
        "$parasitics" "$rin" "$devices" "$capacitors" "$resistors" "$cycle" "${seconds[4]}" "${seconds[12]}"
done
