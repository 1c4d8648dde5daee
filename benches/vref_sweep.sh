#!/usr/bin/env bash
# VREF sweep at the extreme corners
#
# usage: benches/vref_sweep.sh BUILD
set -euo pipefail
build=${1:-build}
cd "$(dirname "$0")/.."

# Sweep at each extreme corner
for corner in "ss_cold ss -40 1.08" "ss_room ss 27 1.08" "tt tt 27 1.2" "ff_hot ff 125 1.32"; do
    set -- $corner
    echo "vref_sweep: corner $1"
    benches/run_corner.sh benches/vref_sweep.sp "$build/pcma/pcma.spice" "$build/runs/vref_sweep/$1" "$2" "$3" "$4" >/dev/null
    grep '^bias ' "$build/runs/vref_sweep/$1/run.log"
done
