* BIAS sweep of the largest-gain state for VREF
*
* State 100011 (gain 30/2 = 15) at 5 uA sinks 75 uA, the largest output
* current of the demonstrator. Run it with benches/vref_sweep.sh.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/pcma/pcma.spice
.param vdd=1.2

* Supply, injection and selects
vdd vdd 0 {vdd}
iinj vdd injct 5u
vbias bias 0 0.6
vsel1 sel1 0 {vdd}
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 {vdd}
vsel6 sel6 0 {vdd}
xdut injct bias sel1 sel2 sel3 sel4 sel5 sel6 vdd 0 pcma

.control
dc vbias 0.30 0.80 0.05
let ratio = -i(vbias) / (15 * 5u)
let point = 0
while point < length(ratio)
    let bias_v = v(bias)[point]
    let sink_ratio = ratio[point]
    let injct_v = v(injct)[point]
    echo "bias $&bias_v sink/predicted $&sink_ratio injct $&injct_v"
    let point = point + 1
end
.endc
.end
