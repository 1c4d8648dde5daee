#!/usr/bin/env bash
# Unselected-branch leakage runner
#
# usage: benches/finger/leak.sh [BUILD] [VARIANT ...]
# Runs benches/finger/leak.sp for each variant of benches/finger/variants
# (default: every variant with a real branch circuit) on 2 um by 5 um fingers
# at ratio 1, at the nine corners of the core specification, one ngspice
# thread a run, the runs shared over the cores (JOBS, default all). Writes
# BUILD/finger/leak.csv with the current out of INJCT per unselected input
# finger and into BIAS per unselected output finger, from INJCT = 0 V to
# VDD - 0.1 V. The run is outside CI.
set -euo pipefail
cd "$(dirname "$0")/../.."
build=${1:-build}/finger
shift || true
variants=("$@")
[ "${#variants[@]}" -gt 0 ] || variants=(switched reverse_pullup reverse_gate reverse_stack reverse_stack_floating
    reverse_top reverse_gate_pullup reverse_pmos reverse_stack_output reverse_gate_output regulated
    regulated_reverse regulated_narrow regulated_gain)

# Read the helpers and the corners
. benches/finger/common.sh
corners=$(finger_corners)

# Write one deck for every variant and corner
rm -rf "$build/leak"
mkdir -p "$build/leak"
queue=$build/leak/queue
: > "$queue"
for variant in "${variants[@]}"; do
    netlist=benches/finger/variants/$variant.sp
    [ -s "$netlist" ] || { echo "leak: missing variant $netlist"; exit 1; }
    while read -r corner process temp vdd; do
        folder=$build/leak/$variant/$corner
        write_deck benches/finger/leak.sp "$folder" "$netlist" "mos_$process" "$temp" "$vdd" 2 5 1 1
        echo "$folder $variant $corner $vdd" >> "$queue"
    done <<< "$corners"
done

# Run the decks, one ngspice thread each
run_queue "$queue" "$jobs"

# Check every run and gather the currents
table=$build/leak.csv
{
    echo "# benches/finger/leak.sh wrote this file, 2 um by 5 um fingers at ratio 1"
    echo "variant,width_um,length_um,ratio,corner,vdd_v,injct_v,out_of_injct_a,into_bias_a"
} > "$table"
failed=0
while read -r folder variant corner vdd; do
    check_run "$folder" || { failed=1; continue; }
    count=$(grep -c '^leak,' "$folder/run.log" || true)
    if [ "$count" -lt 40 ]; then
        echo "leak: $folder/run.log has $count points, expected at least 40"
        failed=1
        continue
    fi
    grep -E '^leak,' "$folder/run.log" | awk -F, -v prefix="$variant,2,5,1,$corner,$vdd" '{ print prefix "," $2 "," $3 "," $4 }' >> "$table"
done < "$queue"
[ "$failed" -eq 0 ] || { echo "leak: some runs failed"; exit 1; }
echo "leak: wrote $table"
