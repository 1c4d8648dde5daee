#!/usr/bin/env bash
# Gain bench at the crossing corners
#
# usage: benches/crossings.sh BUILD
# Runs the gain bench once on the extracted pcma (signoff extract) at the
# crossings that the nine sign-off corners leave out, and prints every
# error_pct with its state and current. The run is outside CI.
set -euo pipefail
build=${1:-build}
cd "$(dirname "$0")/.."

# Extract the layout
signoff extract signoff/core.toml pcma >/dev/null
netlist=build/extracted/pcma.spice
[ -s "$netlist" ] || { echo "crossings: no extracted netlist at $netlist"; exit 1; }

# Run each crossing
mkdir -p "$build/runs/crossings"
for corner in "ss_cold_low ss -40 1.08" "ff_hot_low ff 125 1.08" "sf_room sf 27 1.2" "fs_room fs 27 1.2"; do
    set -- $corner
    folder="$build/runs/crossings/$1"
    benches/run_corner.sh "$build/benches/gain.sp" "$netlist" "$folder" "$2" "$3" "$4" > "$folder.out" || {
        echo "crossings: $1 failed"
        exit 1
    }
    count=$(grep -c '^error_pct = ' "$folder.out" || true)
    [ "$count" -gt 0 ] || { echo "crossings: $1 printed no error_pct"; exit 1; }
    echo "crossings: $1 ($2, $3 C, $4 V), $count values"
    cat "$folder.out"
done
