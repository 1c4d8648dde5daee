* Switches bench: ground drop, steering resistance and leakage
*
* Three copies of the switches cell. The first is in normal mode with 1 mA
* pushed into each virtual ground. The second is in test mode with the right
* half tested, and its steering is measured with 1 mV across each conducting
* gate at several node voltages, from the current that reaches its far side,
* which the off ground switch does not load. The third is in test mode with
* both virtual grounds at 0.6 V and INJCT and BIAS left open, so that only the
* off ground switch draws from VGND_L. A bare nMOS of the steering width shows what a pass device without
* its pMOS would give. One ground finger at a twelfth of the current and a bare
* transmission gate are second simulations of the cell's figures. The bare
* devices repeat the sizes of designs/demonstrator.toml.
.lib cornerMOSlv.lib mos_tt
.include ../build/switches/switches.spice
.param vdd=1.2

* Supply and normal mode
vdd vdd 0 {vdd}
vnormal normal 0 {vdd}
vtest test 0 0
iload_l vdd vgnd_l 1m
iload_r vdd vgnd_r 1m
xnormal vgnd_l vgnd_r injct bias normal test vdd 0 switches

* Test mode, right half tested
vground_l steer_l 0 0.6
vinject steer_injct 0 0.599
vground_r steer_r 0 0.6
vbias steer_bias 0 0.599
xsteer steer_l steer_r steer_injct steer_bias test normal vdd 0 switches

* One ground finger at a twelfth of 1 mA, which must drop as much as the switch
ifinger vdd finger_drain 83.333333u
xfinger finger_drain vdd 0 0 sg13_lv_nmos w=5u l=0.13u ng=1

* Bare transmission gate of the steering sizes, which must match the cell's
.param steering_nmos_width=4u steering_pmos_width=8u
vbare_in bare_in 0 0.6
vbare_out bare_out 0 0.599
xbare_n bare_in vdd bare_out 0 sg13_lv_nmos w={steering_nmos_width} l=0.13u ng=1
xbare_p bare_in 0 bare_out vdd sg13_lv_pmos w={steering_pmos_width} l=0.13u ng=1

* Bare nMOS pass device of the steering width, for comparison
vpass_in pass_in 0 0.6
vpass_out pass_out 0 0.599
xpass pass_in vdd pass_out 0 sg13_lv_nmos w={steering_nmos_width} l=0.13u ng=1

* Test mode, both virtual grounds at 0.6 V, so that no steering gate has a voltage across it
vleak leak_l 0 0.6
vleak_r leak_r 0 0.6
xleak leak_l leak_r leak_injct leak_bias test normal vdd 0 switches

.control
set num_threads=1
op
let ground_drop_mv = 1000 * max(v(vgnd_l), v(vgnd_r))
echo "ground_drop_mv = $&ground_drop_mv"
let finger_drop_mv = 1000 * v(finger_drain)
echo "finger_drop_mv = $&finger_drop_mv"
let ground_leak_na = -1e9 * i(vleak)
echo "ground_leak_na = $&ground_leak_na at VGND 0.6 V"

* Measure each conducting gate at node voltages from 0.05 V to 1.0 V. Every
* alter comes before the op, because the op's new plot drops the vector lower.
foreach level 0.05 0.3 0.6 0.9 1.0
    let lower = $level - 0.001
    alter vground_l dc=$level
    alter vground_r dc=$level
    alter vpass_in dc=$level
    alter vbare_in dc=$level
    alter vinject dc=lower
    alter vbias dc=lower
    alter vpass_out dc=lower
    alter vbare_out dc=lower
    op
    let inject_ohm = 0.001 / i(vinject)
    let bias_ohm = 0.001 / i(vbias)
    let nmos_pass_ohm = 0.001 / i(vpass_out)
    let bare_gate_ohm = 0.001 / i(vbare_out)
    echo "inject_ohm = $&inject_ohm at $level V"
    echo "bias_ohm = $&bias_ohm at $level V"
    echo "bare_gate_ohm = $&bare_gate_ohm at $level V"
    echo "nmos_pass_ohm = $&nmos_pass_ohm at $level V"
end
.endc

.end
