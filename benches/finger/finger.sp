* Finger study bench: one Wilson of candidate fingers over current per finger
*
* The variant cell holds input branches A and B and output branches A and B.
* Branches A have 4 unit fingers each and branches B have 8, so selecting
* input A and output A gives gain 1 with 8 unselected fingers on either side.
* The bench prints the floor of three states, then sweeps the injection from
* 1 pA to 10 uA per input finger at 16 points a decade for state A/A, and
* again for state AB/AB with every branch selected, and prints the current
* sunk per output finger, INJCT and the drains of the Q1 and Q2 of branches A.
* A finger passes a point only when both states pass, because the leakage of
* the unselected fingers in A/A may hide an error of the mirror itself.
* benches/finger/study.sh runs it at the nine corners for every candidate.
.lib cornerMOSlv.lib mos_tt
.include variants/switched.sp
.param vdd=1.2
.param vref=0.6
.param width=2u length=5u ratio=1

* Supply, BIAS, injection and selects
vdd vdd 0 {vdd}
vbias bias 0 {vref}
iinj vdd injct 0
vsel_in_a sel_in_a 0 {vdd}
vsel_in_b sel_in_b 0 0
vsel_out_a sel_out_a 0 {vdd}
vsel_out_b sel_out_b 0 0
xdut injct bias sel_in_a sel_in_b sel_out_a sel_out_b vdd 0 finger width={width} length={length} ratio={ratio}

.control
set num_threads=1
* The mirror sinks -i(vbias), because i(vbias) flows into the + terminal

* Measure floors with nothing injected
op
let sink = -i(vbias)
echo "floor,A/A,$&sink,$&v(injct),$&v(xdut.drain_in),$&v(xdut.drain_out)"
alter vsel_out_b dc=$&v(vdd)
op
let sink = -i(vbias)
echo "floor,A/AB,$&sink,$&v(injct),$&v(xdut.drain_in),$&v(xdut.drain_out)"
alter vsel_in_b dc=$&v(vdd)
op
let sink = -i(vbias)
echo "floor,AB/AB,$&sink,$&v(injct),$&v(xdut.drain_in),$&v(xdut.drain_out)"
alter vsel_in_b dc=0
alter vsel_out_b dc=0

* Sweep the injection of A/A and of AB/AB, 4 or 12 fingers on each side
foreach selected 4 12
    if $selected = 4
        set state = "A/A"
        alter vsel_in_b dc=0
        alter vsel_out_b dc=0
    else
        set state = "AB/AB"
        alter vsel_in_b dc=$&v(vdd)
        alter vsel_out_b dc=$&v(vdd)
    end
    foreach decade 1e-12 1e-11 1e-10 1e-09 1e-08 1e-07 1e-06 1e-05
        foreach step 1 1.1548 1.3335 1.5399 1.7783 2.0535 2.3714 2.7384 3.1623 3.6517 4.217 4.8697 5.6234 6.4938 7.4989 8.6596
            let per_finger = $decade * $step
            if per_finger <= 1e-05
                let total = $selected * per_finger
                alter iinj dc=$&total
                op
                let per_finger = $decade * $step
                let sink = -i(vbias) / $selected
                echo "point,$state,$&per_finger,$&sink,$&v(injct),$&v(xdut.drain_in),$&v(xdut.drain_out)"
            end
        end
    end
end
.endc

.end
