#!/usr/bin/env bash
# Background currents of the circuit under test
#
# Usage: benches/currents.sh BUILD DESIGN
# Runs every deck that dubiq netlist wrote into BUILD/benches/currents, one
# ngspice thread a run and the runs shared over the cores, each in its own
# folder under BUILD/currents/runs. Collects the sweeps into
# BUILD/currents/currents.csv and reads it back with dubiq currents.
set -euo pipefail
build=${1:?usage: benches/currents.sh BUILD DESIGN}
design=${2:?usage: benches/currents.sh BUILD DESIGN}
dubiq=target/release/dubiq
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
export PDK=ihp-sg13g2
spiceinit="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
for tool in "$dubiq" ngspice xargs; do
    command -v "$tool" >/dev/null || { echo "currents: $tool is missing"; exit 1; }
done
test -f "$spiceinit" || { echo "currents: $spiceinit is missing"; exit 1; }

decks=$(cd "$build/benches/currents" && ls *.sp 2>/dev/null | sed 's/\.sp$//') || true
test -n "$decks" || { echo "currents: no deck in $build/benches/currents, run dubiq netlist first"; exit 1; }
count=$(echo "$decks" | wc -l)
out="$build/currents"
rm -rf "$out"
mkdir -p "$out/runs"
jobs=${JOBS:-$(nproc)}
echo "currents: $count decks on $jobs cores"

# Run one deck in its own folder
run_deck() {
    local name=$1 build=$2 out=$3 spiceinit=$4
    local run="$out/runs/$name"
    local start=$SECONDS
    local deck
    deck=$(realpath "$build/benches/currents/$name.sp")
    mkdir -p "$run"
    cp "$spiceinit" "$run/.spiceinit"
    if ! (cd "$run" && ngspice -b "$deck" > ngspice.log 2>&1); then
        echo "currents: $name failed, see $run/ngspice.log"
        return 1
    fi
    local done_count
    done_count=$(grep -c "^currents: .* done" "$run/ngspice.log" || true)
    if [ "$done_count" != 16 ]; then
        echo "currents: $name finished $done_count of 16 combinations, see $run/ngspice.log"
        return 1
    fi
    echo "currents: $name done in $((SECONDS - start)) s"
}
export -f run_deck
echo "$decks" | xargs -P "$jobs" -I{} bash -c 'run_deck "$@"' _ {} "$build" "$out" "$spiceinit"

# Collect every sweep into one file
csv="$out/currents.csv"
{
    echo "# benches/currents.sh $build $design wrote this file from the decks of dubiq netlist $design; current_a is positive into the virtual ground from the half"
    echo "half,role,combination,corner,vgnd_v,current_a"
    for name in $decks; do
        IFS=_ read -r half role corner <<< "$name"
        # The corner name may hold underscores, so take it from the deck name after the role
        corner=${name#"${half}_${role}_"}
        for sweep in "$out/runs/$name"/[01][01][01][01].txt; do
            combination=$(basename "$sweep" .txt)
            awk -v prefix="$half,$role,$combination,$corner" '
                NR == 1 { if ($1 != "v-sweep") { print "currents: unexpected header in " FILENAME > "/dev/stderr"; exit 1 }; next }
                NF != 2 { print "currents: unparsed line " NR " in " FILENAME > "/dev/stderr"; exit 1 }
                { printf "%s,%.6g,%s\n", prefix, $1, $2 }
            ' "$sweep"
        done
    done
} > "$csv"
echo "currents: wrote $csv, $(($(wc -l < "$csv") - 2)) rows"

# Read the file back
"$dubiq" currents "$csv" "$design"
