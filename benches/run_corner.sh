#!/usr/bin/env bash
# Run one deck at one corner
#
# usage: benches/run_corner.sh DECK NETLIST FOLDER PROCESS TEMP VDD
# The deck's own .lib and .include lines are replaced by the corner's models
# and the given netlist, as signoff does, so that a deck runs the same here.
set -euo pipefail
deck=$1 netlist=$2 folder=$3 process=$4 temp=$5 vdd=$6
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT PDK=ihp-sg13g2

# Make the run folder
mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
netlist=$(realpath "$netlist")

# Write the deck with the corner header
{
    head -n 1 "$deck"
    echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$process"
    echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ"
    echo ".temp $temp"
    echo ".option seed=1"
    echo ".include $netlist"
    tail -n +2 "$deck" | grep -v -i -E '^\s*\.(lib|include)\b' | sed -E "s/^\.param vdd=.*/.param vdd=$vdd/"
} > "$folder/run.sp"

# Run ngspice on one thread
echo "run: $deck at $process, $temp C, $vdd V in $folder"
(cd "$folder" && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1) || {
    echo "run: ngspice failed, see $folder/run.log"
    exit 1
}
if grep -q -i -E '^error[^_]|fatal' "$folder/run.log"; then
    echo "run: ngspice reported an error, see $folder/run.log"
    exit 1
fi
grep -E '^[a-z_]+ = |^state ' "$folder/run.log" || true
