#!/usr/bin/env bash
# Currents bench at the crossings
#
# usage: benches/currents_crossings.sh BUILD DESIGN
# Writes a copy of DESIGN whose corners are the crossings that the nine
# corners leave out (ff at 125 C and 1.08 V, sf and fs at 27 C), writes its
# decks with dubiq netlist into BUILD/crossings and runs them with
# benches/currents.sh, which prints the currents at VREF. ss at -40 C and
# 1.08 V is the corner ss_cold. Outside CI.
set -euo pipefail
build=${1:?usage: benches/currents_crossings.sh BUILD DESIGN}
design=${2:?usage: benches/currents_crossings.sh BUILD DESIGN}
dubiq=target/release/dubiq
command -v "$dubiq" >/dev/null || { echo "currents_crossings: $dubiq is missing"; exit 1; }
out="$build/crossings"
rm -rf "$out"
mkdir -p "$out"

# Replace the corners of the design
copy="$out/crossings.toml"
{
    awk '/^\[\[corner\]\]/ { exit } { print }' "$design"
    for corner in "ff_hot_low ff 1.08 125" "sf_room sf 1.2 27" "fs_room fs 1.2 27"; do
        set -- $corner
        printf '[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemperature = %s\n\n' "$1" "$2" "$3" "$4"
    done

    # Give the bands no width, because the crossings check corners and add no band edges
    for temperature in 125 27; do
        printf '[[band]]\ntemperature = %s\nhalf_width = 0\n\n' "$temperature"
    done
} > "$copy"
grep -q '^\[cut\]' "$copy" || { echo "currents_crossings: $design lost its tables before the corners"; exit 1; }
echo "currents_crossings: wrote $copy"

# Write and run the decks
"$dubiq" netlist "$copy" --out "$out"
bash benches/currents.sh "$out" "$copy"
