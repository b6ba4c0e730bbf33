#!/bin/bash
# Detector and lane at crossed corners

# Runs the startup, detector, delay and duty benches where the specification's ranges cross the signed-off corners:
# slow and cold at VDDH 1.32 V, fast and hot at VDDH 1.08 V, and the resistor and capacitor corners
# against the opposite MOS corner. Plain decks are made from signoff's own decks by changing the .lib lines.
set -euo pipefail

out=${1:-build/crossed}
samples=${SAMPLES:-4}
rm -rf "$out"
mkdir -p "$out"

# Run the supply crossings through signoff
echo "crossed: startup at ss_cold, VDDH 1.32 V"
signoff sim -j 2 --out "$out/ss_cold_1v32" signoff/guelift.toml startup --corner ss_cold --at vdd=1.32 \
    | grep -E '^(startup|row)'
echo "crossed: startup at ff_hot, VDDH 1.08 V"
signoff sim -j 2 --out "$out/ff_hot_1v08" signoff/guelift.toml startup --corner ff_hot --at vdd=1.08 \
    | grep -E '^(startup|row)'

# Make the base decks at the two MOS corners
# The startup row has no samples, and --samples would add runs at the corner's own VDDL, so it runs apart.
echo "crossed: base decks at ff_hot and ss_cold"
signoff sim -j 2 --out "$out/base_startup" signoff/guelift.toml startup --corner ff_hot,ss_cold > "$out/base_startup.log"
signoff sim -j 2 --out "$out/base_detector" signoff/guelift.toml detector --corner ff_hot,ss_cold \
    --samples "$samples" > "$out/base_detector.log"

# Make the lane's base decks at the four skewed and extreme corners
# The delay rows already run both VDDH ends at every corner, so only the passive crossings are new for the lane.
echo "crossed: lane base decks"
# signoff exits non-zero when a row misses at a signed-off corner; the decks are still made, and the row's own
# figure is on the pending list, so report the miss and go on.
signoff sim -j 2 --out "$out/base_delay" signoff/guelift.toml delay --corner ff_hot,ss_cold,sf_cold,fs_hot \
    --samples 0 --at vddl=0.5 > "$out/base_delay.log" || echo "crossed: a delay row misses at a signed-off corner"
signoff sim -j 2 --out "$out/base_duty" signoff/guelift.toml duty --corner ff_hot,ss_cold,sf_cold,fs_hot \
    > "$out/base_duty.log" || echo "crossed: a duty row misses at a signed-off corner"
for base in base_delay base_duty; do
    ls "$out"/$base/spec/*/*/run.sp > /dev/null || { echo "crossed: $base made no decks" >&2; exit 1; }
done

# Swap the passive corners and run each deck again
for pair in "ff_hot:wcs:bcs" "ss_cold:bcs:wcs" "sf_cold:bcs:wcs" "fs_hot:wcs:bcs"; do
    corner=${pair%%:*}
    rest=${pair#*:}
    new=${rest%%:*}
    old=${rest#*:}
    for deck in "$out"/base_*/spec/*/"$corner"_*/run.sp; do
        run=$(dirname "$deck")
        name=$(basename "$(dirname "$run")")_$(basename "$run")_passives_$new
        mkdir -p "$out/plain/$name"
        cp "$run/cells.spice" "$out/plain/$name/"
        cp "$run/../../../spice/.spiceinit" "$out/plain/$name/"
        sed -e "s/res_$old/res_$new/; s/cap_$old/cap_$new/; s/hbt_$old/hbt_$new/" "$deck" > "$out/plain/$name/run.sp"
        (cd "$out/plain/$name" && ngspice -b run.sp > run.log 2>&1) || echo "crossed: $name failed"
        # Run the bench's own measurement where it has one
        if [ -f "$run/post.log.cmd" ]; then
            post=$(sed -n "s/.*-c '\(.*\)'$/\1/p" "$run/post.log.cmd")
            SIGNOFF_DIR="$(cd "$out/plain/$name" && pwd)" bash -c "$post" >> "$out/plain/$name/run.log" 2>&1 \
                || echo "crossed: $name measurement failed"
        fi
        echo "crossed: $name: $(grep -E '^[a-z_]+ += ' "$out/plain/$name/run.log" | sed 's/ *= */=/' | tr '\n' ' ')"
    done
done
