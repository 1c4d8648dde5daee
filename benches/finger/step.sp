* Finger study step bench: settling of one candidate after an injection step
*
* The injection steps from START times the final current to the final current
* at 2 us and back at 22 us, in state A/A (4 fingers a side selected) or AB/AB
* (12), with INJCT fed by an ideal source and nothing else on it, which is the
* hardest case for the loop. The bench prints the least and greatest current
* sunk from 17 us to 22 us and from 39 us to 44 us, where a settled loop
* shows no swing. benches/finger/step.sh runs it at the nine corners.
.lib cornerMOSlv.lib mos_tt
.include variants/regulated_gain.sp
.param vdd=1.2
.param width=2u length=10u ratio=1
.param selected=4 per_finger=200n start=0.9

* Supply, BIAS, injection and selects
vdd vdd 0 {vdd}
vbias bias 0 0.6
iinj vdd injct pulse({start*selected*per_finger} {selected*per_finger} 2u 10n 10n 20u 100u)
vsel_in_a sel_in_a 0 {vdd}
vsel_in_b sel_in_b 0 {selected > 4 ? vdd : 0}
vsel_out_a sel_out_a 0 {vdd}
vsel_out_b sel_out_b 0 {selected > 4 ? vdd : 0}
xdut injct bias sel_in_a sel_in_b sel_out_a sel_out_b vdd 0 finger width={width} length={length} ratio={ratio}

* Integrate with Gear, because trapezoidal integration rings at the 5 ns step
* limit and shows a swing of about 1 % after a start from zero that Gear does
* not (design review, row 45).
.option method=gear

.control
set num_threads=1
* The mirror sinks -i(vbias), because i(vbias) flows into the + terminal
tran 5n 44u 0 5n
let sink = -i(vbias)
meas tran high_min min sink from=17u to=22u
meas tran high_max max sink from=17u to=22u
meas tran low_min min sink from=39u to=44u
meas tran low_max max sink from=39u to=44u
echo "step,$&high_min,$&high_max,$&low_min,$&low_max"
.endc

.end
