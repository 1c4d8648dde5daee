#!/usr/bin/env bash
# Currents case writer
#
# usage: bash tests/cases/currents/generate.sh
# Writes valid.csv for the design one_corner.toml and every refused case from
# it, each with one change. The line numbers below are those of valid.csv,
# where line 1 is the comment, line 2 the header and row k (from 0) line 3 + k.
# The rows run over half, role, combination and voltage, the last fastest, so
# a left tested curve of combination c starts on line 3 + 3c, left injecting
# on 51 + 3c, right tested on 99 + 3c and right injecting on 147 + 3c. The
# curves of each half alone follow, left on 195 + 3c and right on 243 + 3c.
set -euo pipefail
cd "$(dirname "$0")"
writer="tests/cases/currents/generate.sh"

# Write the valid case
# Tested currents rise from (c + 1) nA at 0 V, times 2 in the right half.
# Injecting currents start at minus half of that and cross zero, so that the
# file holds negative currents. A half alone falls from (c + 1) nA.
{
    echo "# $writer wrote this case: valid, one corner tt of 50 mV, negative injecting currents at 0 V"
    echo "half,role,combination,corner,vgnd_v,current_a"
    awk 'BEGIN {
        split("left right", halves, " ")
        split("tested injecting", roles, " ")
        for (h = 1; h <= 2; h++)
            for (r = 1; r <= 2; r++)
                for (c = 0; c < 16; c++) {
                    combination = sprintf("%d%d%d%d", int(c / 8) % 2, int(c / 4) % 2, int(c / 2) % 2, c % 2)
                    base = (c + 1) * h * 1e-9
                    for (p = 0; p < 3; p++) {
                        volts = p * 0.025
                        if (r == 1)
                            current = base * (1 + 20 * volts)
                        else
                            current = base * (40 * volts - 0.5)
                        printf "%s,%s,%s,tt,%g,%.4e\n", halves[h], roles[r], combination, volts, current
                    }
                }
        for (h = 1; h <= 2; h++)
            for (c = 0; c < 16; c++) {
                combination = sprintf("%d%d%d%d", int(c / 8) % 2, int(c / 4) % 2, int(c / 2) % 2, c % 2)
                base = (c + 1) * h * 1e-9
                for (p = 0; p < 3; p++)
                    printf "%s,alone,%s,tt,%g,%.4e\n", halves[h], combination, p * 0.025, base * (1 - 10 * p * 0.025)
            }
    }'
} > valid.csv
echo "generate: wrote valid.csv"

# Write a refused case from a sed script on valid.csv
refused() {
    local name=$1 description=$2 script=$3
    sed -e "1c\\# $writer wrote this case: refused, $description" -e "$script" valid.csv > "$name.csv"
    echo "generate: wrote $name.csv"
}

# Write the header cases
refused column_missing "no current_a column, expected at line 2" 's/,[^,]*$//'
refused column_unknown "column current_ua in the header, expected at line 2" '2s/current_a/current_ua/'
refused column_duplicate "column half twice in the header, expected at line 2" '2s/vgnd_v/half/'

# Write the row cases
refused number_unparsable "current 1.0e-9.5 on line 20" '20s/[^,]*$/1.0e-9.5/'
refused number_nan "voltage nan on line 30" '30s/,[^,]*,\([^,]*\)$/,nan,\1/'
refused number_inf "current inf on line 40" '40s/[^,]*$/inf/'
refused corner_unknown "corner ff_hot on line 50, not in one_corner.toml" '50s/,tt,/,ff_hot,/'
refused half_unknown "half middle on line 60" '60s/^[a-z]*,/middle,/'
refused role_unknown "role probing on line 70" '70s/,\(tested\|injecting\),/,probing,/'
refused combination_bad "combination 0120 on line 40" '40s/,[01]*,tt,/,0120,tt,/'
refused field_count "seven fields on line 80" '80s/$/,1/'
refused blank_line "blank line 31" '30G'
refused row_duplicate "line 10 repeated as line 13" '10h;12G'

# Write the sweep cases
refused sweep_gap "right tested 0101 without 25 mV, the 50 mV row moves to line 115" '115d'
refused sweep_start "right tested 0110 without 0 V, its 25 mV row is line 117" '117d'
refused sweep_end "right tested 1000 without 50 mV, its 25 mV row is line 124" '125d'

# Write the completeness cases
refused half_missing "no right tested 0101, left tested 0101 starts on line 18" '114,116d'
refused combination_missing "no injecting 1111 in either half, last line 284" '96,98d;192,194d'

# Write the cut case
# Drop the newline after the last line as well, as a run stopped while writing leaves it.
refused last_line_cut "the last line 290 cut inside its current and without a newline" '$s/e-08$/e-0/'
truncate -s -1 last_line_cut.csv
