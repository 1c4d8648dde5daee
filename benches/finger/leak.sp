* Finger leakage bench: unselected branches over the injection voltage
*
* All four selects are low, so every one of the 12 input and 12 output
* fingers is unselected. BIAS is held at VREF and INJCT is swept from 0 V to
* VDD - 0.1 V in 25 mV steps. Each point prints the current out of INJCT per
* input finger and the current into BIAS per output finger. A positive current
* leaves the INJCT or BIAS source into the mirror, a negative one comes back
* out of the mirror, most often from a pull-up to VDD.
* No branch is selected, so the gate line is held only by the off
* transmission gates and settles near VSS. A pull-up that stays off
* in a selected branch leaks into that branch, which shows in the gain error
* of finger.sp and not here.
.lib cornerMOSlv.lib mos_tt
.include variants/switched.sp
.param vdd=1.2
.param vref=0.6
.param width=2u length=5u ratio=1

* Supply, BIAS, injection and selects
vdd vdd 0 {vdd}
vbias bias 0 {vref}
vinjct injct 0 0
vsel_in_a sel_in_a 0 0
vsel_in_b sel_in_b 0 0
vsel_out_a sel_out_a 0 0
vsel_out_b sel_out_b 0 0
xdut injct bias sel_in_a sel_in_b sel_out_a sel_out_b vdd 0 finger width={width} length={length} ratio={ratio}

.control
set num_threads=1
* The mirror draws -i(vinjct) and -i(vbias), because i() flows into the + terminal

* Find the end of the sweep from the supply
* Add 1 uV to the stop so that rounding in the sweep keeps the last point.
op
let stop = v(vdd) - 0.1 + 1e-6

* Sweep INJCT over the unselected fingers
dc vinjct 0 $&stop 0.025
let out_injct = -i(vinjct) / 12
let into_bias = -i(vbias) / 12

* Print one line for each point
let count = length(out_injct)
let index = 0
while index < count
    let injct_now = v(injct)[index]
    let out_now = out_injct[index]
    let into_now = into_bias[index]
    echo "leak,$&injct_now,$&out_now,$&into_now"
    let index = index + 1
end
.endc

.end
