#!/usr/bin/env bash
# Finger study runner
#
# usage: benches/finger/study.sh [CANDIDATES] [BUILD] [DESIGN]
# Runs benches/finger/finger.sp for every candidate of CANDIDATES (default
# benches/finger/candidates) at the nine corners of the core specification,
# one ngspice thread a run, the runs shared over the cores (JOBS, default all).
# Writes BUILD/finger/points.csv with every floor and sweep point, then the
# ranges, the floors and the per-finger table of the candidate that the line
# `chosen NAME` of CANDIDATES names, with dubiq finger. The chosen candidate
# also runs at every band edge that `dubiq corners DESIGN --band-edges` prints
# (DESIGN defaults to designs/demonstrator.toml) into BUILD/finger/edge_points.csv,
# so that the ranges and floors stay judged on the nine corners and its table
# holds the band edges after them. It also runs 40 mismatch samples at tt,
# ss_cold and ff_hot and at the band edges of these three corners into
# BUILD/finger/samples.csv, which dubiq finger turns into mismatch.csv. The run
# is outside CI.
set -euo pipefail
cd "$(dirname "$0")/../.."
candidates=${1:-benches/finger/candidates}
build=${2:-build}/finger
design=${3:-designs/demonstrator.toml}
[ -s "$candidates" ] || { echo "finger: no candidates in $candidates"; exit 1; }
[ -s "$design" ] || { echo "finger: no design file $design"; exit 1; }
dubiq=target/release/dubiq
[ -x "$dubiq" ] || { echo "finger: $dubiq is missing, run make tool first"; exit 1; }

# Read the helpers and the corners
. benches/finger/common.sh
corners=$(finger_corners)
edges=$("$dubiq" corners "$design" --band-edges) || { echo "finger: dubiq corners $design --band-edges failed"; exit 1; }
[ -n "$edges" ] || { echo "finger: $design has no band edges"; exit 1; }

# Write one deck for every candidate and corner
rm -rf "$build/runs"
mkdir -p "$build/runs"
queue=$build/runs/queue
: > "$queue"
chosen=""
chosen_line=""
while read -r name variant width length ratio rest; do
    case "$name" in ''|'#'*) continue ;; esac
    if [ "$name" = chosen ]; then
        [ -n "$variant" ] && [ -z "$width" ] || { echo "finger: bad chosen line: chosen $variant $width"; exit 1; }
        chosen=$variant
        continue
    fi
    [ -n "$ratio" ] && [ -z "$rest" ] || { echo "finger: bad candidate line: $name $variant $width $length $ratio $rest"; exit 1; }
    netlist=benches/finger/variants/$variant.sp
    [ -s "$netlist" ] || { echo "finger: candidate $name names a missing variant $netlist"; exit 1; }
    while read -r corner process temp vdd; do
        folder=$build/runs/$name/$corner
        write_deck benches/finger/finger.sp "$folder" "$netlist" "mos_$process" "$temp" "$vdd" "$width" "$length" "$ratio" 1
        echo "$folder $name $variant $width $length $ratio $corner $vdd corner 1" >> "$queue"
    done <<< "$corners"
    [ "$name" = "$chosen" ] && chosen_line="$name $variant $width $length $ratio"
done < "$candidates"

# Name the sampled corners and the models
samples=40
sample_corners="tt ss_cold ff_hot"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib

# Write the decks of the chosen candidate at the band edges
if [ -n "$chosen" ]; then
    [ -z "$chosen_line" ] && chosen_line=$(awk -v name="$chosen" '$1 == name' "$candidates" | head -n 1)
    [ -n "$chosen_line" ] || { echo "finger: chosen candidate $chosen is not in $candidates"; exit 1; }
    read -r name variant width length ratio <<< "$chosen_line"
    echo "finger: $name at $(echo "$edges" | wc -l) band edges of $design"
    while read -r corner process temp vdd; do
        [ -n "$vdd" ] || { echo "finger: bad band edge line: $corner $process $temp"; exit 1; }
        folder=$build/runs/$name/$corner
        write_deck benches/finger/finger.sp "$folder" "benches/finger/variants/$variant.sp" "mos_$process" "$temp" "$vdd" "$width" "$length" "$ratio" 1
        echo "$folder $name $variant $width $length $ratio $corner $vdd edge 1" >> "$queue"
    done <<< "$edges"

    # Write the mismatch samples at three corners and at their band edges
    # Each corner and band edge takes its own process library with mismatch and the same seeds.
    sample_edges=""
    for sample_corner in $sample_corners; do
        sample_edges="$sample_edges ${sample_corner}_lower ${sample_corner}_upper"
    done
    for sample_corner in $sample_corners $sample_edges; do
        corner=""
        read -r corner process temp vdd <<< "$(printf '%s\n%s\n' "$corners" "$edges" | awk -v name="$sample_corner" '$1 == name')"
        [ -n "$corner" ] || { echo "finger: the mismatch samples need a corner or band edge named $sample_corner"; exit 1; }
        library=mos_${process}_mismatch
        grep -q -i -E "^\.lib +$library\s*$" "$models" || { echo "finger: $models has no library $library"; exit 1; }
        echo "finger: $samples mismatch samples of $name at $corner, $library, $temp C, $vdd V"
        for seed in $(seq 1 "$samples"); do
            folder=$build/runs/$name/${corner}_sample_$seed
            write_deck benches/finger/finger.sp "$folder" "benches/finger/variants/$variant.sp" "$library" "$temp" "$vdd" "$width" "$length" "$ratio" "$seed"
            echo "$folder $name $variant $width $length $ratio $corner $vdd sample $seed" >> "$queue"
        done
    done
else
    echo "finger: $candidates chooses no candidate, so nothing runs at the band edges"
fi

# Run the decks, one ngspice thread each
run_queue "$queue" "$jobs"

# Check every run and gather the points
points=$build/points.csv
edge_points=$build/edge_points.csv
sample_points=$build/samples.csv
header="candidate,variant,width_um,length_um,ratio,corner,vdd_v,record,state,current_a,sink_a,injct_v,drain_in_v,drain_out_v"
{
    echo "# benches/finger/study.sh wrote this file from $candidates"
    echo "$header"
} > "$points"
{
    echo "# benches/finger/study.sh wrote this file from $candidates, candidate $chosen at the band edges of $design"
    echo "$header"
} > "$edge_points"
{
    echo "# benches/finger/study.sh wrote this file from $candidates, the mismatch library of each corner at $sample_corners${sample_edges:-} and state A/A"
    echo "candidate,corner,seed,current_a,sink_a"
} > "$sample_points"
failed=0

# Count the sweep points of each state from the decades of the bench
decades=$(grep -m 1 'foreach decade' benches/finger/finger.sp | wc -w)
expected=$((2 * ((decades - 3) * 16 + 1)))
while read -r folder name variant width length ratio corner vdd kind seed; do
    log=$folder/run.log
    check_run "$folder" || { failed=1; continue; }
    count=$(grep -c '^point,' "$log" || true)
    floors=$(grep -c '^floor,' "$log" || true)
    if [ "$count" -ne "$expected" ] || [ "$floors" -ne 3 ]; then
        echo "finger: $log has $count points and $floors floors, expected $expected and 3"
        failed=1
        continue
    fi
    # Match states in either case, because ngspice lowercases strings set in its control language
    if [ "$kind" = sample ]; then
        grep -i -E '^point,A/A,' "$log" | awk -F, -v prefix="$name,$corner,$seed" '{ print prefix "," $3 "," $4 }' >> "$sample_points"
        continue
    fi
    target=$points
    [ "$kind" = edge ] && target=$edge_points
    grep -E '^(point|floor),' "$log" | awk -F, -v prefix="$name,$variant,$width,$length,$ratio,$corner,$vdd" '
        $1 == "floor" { print prefix ",floor," $2 ",0," $3 "," $4 "," $5 "," $6 }
        $1 == "point" { print prefix ",point," toupper($2) "," $3 "," $4 "," $5 "," $6 "," $7 }
    ' >> "$target"
done < "$queue"
[ "$failed" -eq 0 ] || { echo "finger: some runs failed"; exit 1; }
echo "finger: wrote $points, $edge_points and $sample_points"

# Find the ranges and write the per-finger table
if [ -n "$chosen" ]; then
    "$dubiq" finger "$points" --out "$build" --chosen "$chosen" --samples "$sample_points" --edges "$edge_points"
else
    "$dubiq" finger "$points" --out "$build"
fi
