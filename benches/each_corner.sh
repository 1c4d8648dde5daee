#!/usr/bin/env bash
# Run a bench deck at every corner
#
# usage: benches/each_corner.sh BENCH NETLIST BUILD [crossings]
# Runs benches/BENCH.sp on NETLIST at each corner of the specification, and
# with the word crossings also at ss, -40 C and ff, 125 C at 1.08 V and sf and
# fs at 27 C. Prints the figures of each corner. Every corner must print as
# many figures as the first. Outside CI.
set -euo pipefail
bench=${1:?usage: benches/each_corner.sh BENCH NETLIST BUILD [crossings]}
netlist=${2:?usage: benches/each_corner.sh BENCH NETLIST BUILD [crossings]}
build=${3:?usage: benches/each_corner.sh BENCH NETLIST BUILD [crossings]}
cd "$(dirname "$0")/.."
[ -f "benches/$bench.sp" ] || { echo "$bench: no deck benches/$bench.sp"; exit 1; }
[ -s "$netlist" ] || { echo "$bench: no netlist at $netlist, run make views first"; exit 1; }

# List the corners
corners=("tt tt 27 1.2" "tt_cold tt -40 1.2" "tt_hot tt 125 1.2"
    "ss_cold ss -40 1.08" "ss_room ss 27 1.08" "ss_hot ss 125 1.08"
    "ff_cold ff -40 1.32" "ff_room ff 27 1.32" "ff_hot ff 125 1.32")
if [ "${4:-}" = crossings ]; then
    corners+=("ss_cold_low ss -40 1.08" "ff_hot_low ff 125 1.08" "sf_room sf 27 1.2" "fs_room fs 27 1.2")
fi

# Run each corner
mkdir -p "$build/runs/$bench"
expected=""
for corner in "${corners[@]}"; do
    set -- $corner
    folder="$build/runs/$bench/$1"
    benches/run_corner.sh "benches/$bench.sp" "$netlist" "$folder" "$2" "$3" "$4" > "$folder.out" || {
        echo "$bench: $1 failed"
        exit 1
    }
    count=$(grep -c '^[a-z_]* = ' "$folder.out" || true)
    expected=${expected:-$count}
    if [ "$count" -eq 0 ] || [ "$count" -ne "$expected" ]; then
        echo "$bench: $1 printed $count figures against $expected at the first corner, see $folder.out"
        exit 1
    fi
    echo "$bench: $1 ($2, $3 C, $4 V)"
    grep '^[a-z_]* = ' "$folder.out" | sed 's/^/    /'
done
