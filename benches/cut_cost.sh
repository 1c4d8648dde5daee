#!/usr/bin/env bash
# Cost of one operating point of one half
#
# Usage: benches/cut_cost.sh BUILD DESIGN
# For 64, 256, 512, 1024 and 4096 gates per half, half NAND and half NOR, writes
# the cut and the switches with dubiq, then times one .op and six .op of one
# half with its switches in test mode, with .option klu, one ngspice thread.
# Writes BUILD/cost/cost.csv.
set -euo pipefail
build=${1:?usage: benches/cut_cost.sh BUILD DESIGN}
design=${2:?usage: benches/cut_cost.sh BUILD DESIGN}
dubiq=target/release/dubiq
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
export PDK=ihp-sg13g2
spiceinit="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
for tool in "$dubiq" /usr/bin/time ngspice; do
    command -v "$tool" >/dev/null || { echo "cut_cost: $tool is missing"; exit 1; }
done
test -f "$spiceinit" || { echo "cut_cost: $spiceinit is missing"; exit 1; }

out="$build/cost"
rm -rf "$out"
mkdir -p "$out"
table="$out/cost.csv"
echo "# benches/cut_cost.sh $build $design wrote this table on $(nproc) cores, one ngspice thread a run" > "$table"
echo "gates_per_half,devices,first_op_s,further_op_s,peak_mb" >> "$table"

# Write one deck with a number of operating points
deck() {
    local operating_points=$1
    cat <<DECK
* benches/cut_cost.sh wrote this deck: $operating_points operating points of one half at tt
.lib cornerMOSlv.lib mos_tt
.temp 27
.option klu
.include sg13g2_stdcell.spice
.include cut/cut.spice
.include switches/switches.spice
vdd vdd 0 1.2
vsweep vgnd_l 0 0.6
vhold vgnd_r 0 1.2
vt_enb t_enb 0 0
vtsel tsel 0 0
va a 0 1.2
vb b 0 1.2
vc c 0 0
vd d 0 0
xhalf vgnd_l a b c d vdd cut_half
xswitches vgnd_l vgnd_r injct bias t_enb tsel vdd 0 switches
.control
set num_threads=1
DECK
    for point in $(seq 1 "$operating_points"); do
        echo "alter vsweep dc=0.$point"
        echo "op"
        echo "echo \"cost: op $point current \$&i(vsweep)\""
    done
    echo ".endc"
    echo ".end"
}

for gates in 64 256 512 1024 4096; do
    run="$out/$gates"
    mkdir -p "$run"
    cp "$spiceinit" "$run/.spiceinit"

    # Write the cut of this size
    half=$((gates / 2))
    sed -e "s/^nand_gates = .*/nand_gates = $half/" -e "s/^nor_gates = .*/nor_gates = $half/" "$design" > "$run/cost.toml"
    "$dubiq" netlist "$run/cost.toml" --out "$run" > /dev/null

    # Time one and six operating points
    deck 1 > "$run/one.sp"
    deck 6 > "$run/six.sp"
    for name in one six; do
        (cd "$run" && /usr/bin/time -f "%e %M" -o "$name.time" ngspice -b "$name.sp" > "$name.log" 2>&1) \
            || { echo "cut_cost: ngspice failed on $run/$name.sp"; exit 1; }
        grep -q "^cost: op" "$run/$name.log" || { echo "cut_cost: no operating point in $run/$name.log"; exit 1; }
    done
    read -r one_s one_kb < "$run/one.time"
    read -r six_s six_kb < "$run/six.time"
    devices=$(( 4 * gates + $(head -1 "$run/switches/switches.spice" | sed 's/.*, \([0-9]*\) devices/\1/') ))
    further=$(awk -v one="$one_s" -v six="$six_s" 'BEGIN { printf "%.2f", (six - one) / 5 }')
    peak=$(awk -v kb="$six_kb" 'BEGIN { printf "%.0f", kb / 1024 }')
    echo "$gates,$devices,$one_s,$further,$peak" >> "$table"
    echo "cut_cost: $gates gates per half, first .op $one_s s, each further .op $further s, $peak MB"
done
echo "cut_cost: wrote $table"
