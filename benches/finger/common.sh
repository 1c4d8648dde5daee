# Finger study helpers
#
# Sourced by benches/finger/study.sh, leak.sh and step.sh from the repository
# root. Sourcing sets PDK_ROOT, PDK and the job count and checks for ngspice.

# Set the kit and the job count
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT PDK=ihp-sg13g2
jobs=${JOBS:-$(nproc)}
command -v ngspice >/dev/null || { echo "finger: ngspice is missing" >&2; exit 1; }

# Print the corners, one "name process temp vdd" a line
# FINGER_CORNERS names a file of such lines to run other corners, such as the
# crossings, instead of the nine corners of the core specification.
finger_corners() {
    local corners
    if [ -n "${FINGER_CORNERS:-}" ]; then
        grep -v -E '^\s*(#|$)' "$FINGER_CORNERS" || { echo "finger: no corners in $FINGER_CORNERS" >&2; return 1; }
        return 0
    fi
    corners=$(awk -F' *= *' '
        function flush() { if (inside && name != "") print name, process, temp, vdd; name = "" }
        /^\[/ { flush(); inside = ($0 ~ /^\[\[corner\]\]/) }
        inside && $1 == "name" { gsub(/"/, "", $2); name = $2 }
        inside && $1 == "process" { gsub(/"/, "", $2); process = $2 }
        inside && $1 == "temp" { temp = $2 }
        inside && $1 == "vdd" { vdd = $2 }
        END { flush() }
    ' signoff/core.limits.toml)
    [ "$(echo "$corners" | wc -l)" -eq 9 ] || { echo "finger: expected nine corners in signoff/core.limits.toml" >&2; return 1; }
    echo "$corners"
}

# Write one run folder with a deck for a variant, its finger and its corner
write_deck() {
    local deck=$1 folder=$2 netlist=$3 library=$4 temp=$5 vdd=$6 width=$7 length=$8 ratio=$9 seed=${10}
    mkdir -p "$folder"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
    {
        head -n 1 "$deck"
        echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $library"
        echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ"
        echo ".temp $temp"
        echo ".option seed=$seed"
        echo ".include $(realpath "$netlist")"
        tail -n +2 "$deck" | grep -v -i -E '^\s*\.(lib|include)\b' | sed -E \
            -e "s/^\.param vdd=.*/.param vdd=$vdd/" \
            -e "s/^\.param width=.*/.param width=${width}u length=${length}u ratio=$ratio/"
    } > "$folder/run.sp"
}

# Run one folder's deck on one ngspice thread
run_one() {
    local folder=$1
    if (cd "$folder" && OMP_NUM_THREADS=1 timeout 600 ngspice -b run.sp > run.log 2> run.err); then
        echo "finger: done $folder"
    else
        echo "finger: FAILED $folder (see run.log and run.err)"
    fi
}

# Run every folder named first on a queue line, sharing the cores
run_queue() {
    local queue=$1 jobs=$2 total
    total=$(wc -l < "$queue")
    echo "finger: $total runs on $jobs cores"
    export -f run_one

    # Count in bash, because mawk reads a pipe in blocks and would hold the progress back
    cut -d' ' -f1 "$queue" | xargs -P "$jobs" -I{} bash -c 'run_one {}' | {
        local done_runs=0 line
        while read -r line; do
            done_runs=$((done_runs + 1))
            echo "[$done_runs/$total] $line"
        done
    }
}

# Fail when ngspice reported an error in a run folder
check_run() {
    local folder=$1
    if grep -q -i -E '^error|fatal|abort|iteration limit|no convergence|no such vector|not found|timestep too small' "$folder/run.log" "$folder/run.err"; then
        echo "finger: ngspice reported an error in $folder"
        return 1
    fi
}
