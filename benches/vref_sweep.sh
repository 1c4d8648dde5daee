#!/usr/bin/env bash
# VREF sweep at the extreme corners
#
# usage: benches/vref_sweep.sh BUILD [INJECTION]
# INJECTION is a SPICE number such as 2.66u, 5u by default. The deck is
# copied into the run folder with its injection replaced.
set -euo pipefail
build=${1:-build}
injection=${2:-5u}
cd "$(dirname "$0")/.."

# Write the deck for this injection
mkdir -p "$build/runs/vref_sweep"
deck="$build/runs/vref_sweep/vref_sweep_$injection.sp"
sed -E "s/\b5u\b/$injection/g" benches/vref_sweep.sp > "$deck"
echo "vref_sweep: state 100011 at $injection, deck $deck"

# Sweep at each extreme corner
for corner in "ss_cold ss -40 1.08" "ss_room ss 27 1.08" "tt tt 27 1.2" "ff_hot ff 125 1.32"; do
    set -- $corner
    echo "vref_sweep: corner $1"
    folder="$build/runs/vref_sweep/${1}_$injection"
    benches/run_corner.sh "$deck" "$build/pcma/pcma.spice" "$folder" "$2" "$3" "$4" >/dev/null
    grep '^bias ' "$folder/run.log"
done
