* Off-state leakage of the small steering devices
*
* Compares the Q3 transmission gate nMOS and the Q3 source pull-up pMOS at the
* study's 0.15 um width with the 0.3 um that the tiler can contact, and the
* pull-up at 5 um against the shortest gate. Each device is off with its gate
* on its source. The nMOS holds 0.9 V, an INJCT level, across its channel, and
* the pMOS holds VDD minus 0.3 V, a Q3 source level. Run it at ff, 125 C with
*   benches/run_corner.sh benches/steering_leak.sp /dev/null build/runs/steering_leak ff 125 1.32
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

vdd vdd 0 {vdd}
vinjct_narrow injct_narrow 0 0.9
vinjct_wide injct_wide 0 0.9
vsource_narrow source_narrow 0 0.3
vsource_wide source_wide 0 0.3
vsource_short source_short 0 0.3

* Transmission gate nMOS, gate and source at 0 V
xgate_narrow injct_narrow 0 0 0 sg13_lv_nmos w=0.15u l=0.13u
xgate_wide injct_wide 0 0 0 sg13_lv_nmos w=0.3u l=0.13u

* Pull-up pMOS, gate and source at VDD
xpullup_narrow source_narrow vdd vdd vdd sg13_lv_pmos w=0.15u l=5u
xpullup_wide source_wide vdd vdd vdd sg13_lv_pmos w=0.3u l=5u
xpullup_short source_short vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u

.control
set num_threads=1
op
let gate_narrow_na = -1e9 * i(vinjct_narrow)
let gate_wide_na = -1e9 * i(vinjct_wide)
let pullup_narrow_na = 1e9 * i(vsource_narrow)
let pullup_wide_na = 1e9 * i(vsource_wide)
let pullup_short_na = 1e9 * i(vsource_short)
echo "gate_narrow_na = $&gate_narrow_na"
echo "gate_wide_na = $&gate_wide_na"
echo "pullup_narrow_na = $&pullup_narrow_na"
echo "pullup_wide_na = $&pullup_wide_na"
echo "pullup_short_na = $&pullup_short_na"
.endc
.end
