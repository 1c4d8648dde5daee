#!/usr/bin/env bash
# Finger study step runner
#
# usage: benches/finger/step.sh [BUILD]
# Runs benches/finger/step.sp for the candidate that the line `chosen NAME` of
# benches/finger/candidates names, at the nine corners of the core
# specification, in states A/A and AB/AB, at 50 nA, 200 nA and 1 uA per
# finger, each as a 10 % step and as a start from zero injection, one ngspice
# thread a run, the runs shared over the cores (JOBS, default all). Writes
# BUILD/finger/step.csv. The run is outside CI.
set -euo pipefail
cd "$(dirname "$0")/../.."
build=${1:-build}/finger

# Read the helpers, the corners and the chosen candidate
. benches/finger/common.sh
corners=$(finger_corners)
chosen=$(awk '$1 == "chosen" { print $2 }' benches/finger/candidates)
line=$(awk -v name="$chosen" '$1 == name' benches/finger/candidates | head -n 1)
[ -n "$chosen" ] && [ -n "$line" ] || { echo "step: no chosen candidate in benches/finger/candidates"; exit 1; }
read -r name variant width length ratio <<< "$line"

# Write one deck for every corner, state, current and start
rm -rf "$build/step"
mkdir -p "$build/step"
queue=$build/step/queue
: > "$queue"
while read -r corner process temp vdd; do
    for selected in 4 12; do
        for per_finger in 50n 200n 1u; do
            for start in 0.9 0; do
                folder=$build/step/$corner/s${selected}_${per_finger}_$start
                write_deck benches/finger/step.sp "$folder" "benches/finger/variants/$variant.sp" "mos_$process" "$temp" "$vdd" "$width" "$length" "$ratio" 1
                sed -i -E "s/^\.param selected=.*/.param selected=$selected per_finger=$per_finger start=$start/" "$folder/run.sp"
                echo "$folder $corner $selected $per_finger $start" >> "$queue"
            done
        done
    done
done <<< "$corners"

# Run the decks, one ngspice thread each
run_queue "$queue" "$jobs"

# Check every run and gather the swings
table=$build/step.csv
{
    echo "# benches/finger/step.sh wrote this file, candidate $name"
    echo "candidate,corner,state,per_finger_a,start,high_min_a,high_max_a,low_min_a,low_max_a"
} > "$table"
failed=0
while read -r folder corner selected per_finger start; do
    check_run "$folder" || { failed=1; continue; }
    result=$(grep -E '^step,' "$folder/run.log" || true)
    [ -n "$result" ] || { echo "step: $folder/run.log printed no step line"; failed=1; continue; }
    state=A/A
    [ "$selected" -eq 12 ] && state=AB/AB
    echo "$name,$corner,$state,$per_finger,$start,${result#step,}" >> "$table"
done < "$queue"
[ "$failed" -eq 0 ] || { echo "step: some runs failed"; exit 1; }
echo "step: wrote $table"
