* Finger study variant: stacked output switches, input as switched
*
* Output branches take the two series switches of reverse_stack.sp with the
* middle node pulled to VDD by a long narrow pMOS when unselected, so an
* unselected Q3 cannot drive BIAS. Both output switches are twice the unit
* width, which keeps the series resistance of the output branch at that of
* one unit switch and so keeps the ss_cold headroom under BIAS. Input branches
* are those of switched.sp, because a pull-up on an input branch can only
* reverse-bias a switch by INJCT, which is a few tens of mV at ff_hot and low
* current, and there it leaks more into INJCT than the plain switch leaks out.
.subckt finger injct bias sel_in_a sel_in_b sel_out_a sel_out_b vdd vss width=2u length=5u ratio=1
xin_a injct gate sel_in_a vdd vss input_branch width={width} length={length} fingers=4 cascodes={4*ratio}
xin_b injct gate sel_in_b vdd vss input_branch width={width} length={length} fingers=8 cascodes={8*ratio}
xout_a injct bias gate sel_out_a vdd vss output_branch width={width} length={length} fingers=4 cascodes={4*ratio}
xout_b injct bias gate sel_out_b vdd vss output_branch width={width} length={length} fingers=8 cascodes={8*ratio}
vdrain_in xin_a.drain drain_in 0
vdrain_out xout_a.diode drain_out 0
.ends finger

* Input branch: Q4 diodes, series switch, Q1 with steered gate
.subckt input_branch injct gate sel vdd vss width=2u length=5u fingers=1 cascodes=1
xinvp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgn gate_q1 sel gate vss sg13_lv_nmos w=1u l=0.13u
xtgp gate_q1 selb gate vdd sg13_lv_pmos w=1u l=0.13u
xpd gate_q1 selb vss vss sg13_lv_nmos w=1u l=0.13u
xq4 injct injct source vss sg13_lv_nmos w={width} l={length} m={cascodes}
xsw source sel drain vss sg13_lv_nmos w={width} l=0.13u m={cascodes}
xq1 drain gate_q1 vss vss sg13_lv_nmos w={width} l={length} m={fingers}
.ends input_branch

* Output branch: Q3 from BIAS, two switches, Q2 diodes steered to the gate line
.subckt output_branch injct bias gate sel vdd vss width=2u length=5u fingers=1 cascodes=1
xinvp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgn diode sel gate vss sg13_lv_nmos w=1u l=0.13u
xtgp diode selb gate vdd sg13_lv_pmos w=1u l=0.13u
xpd diode selb vss vss sg13_lv_nmos w=1u l=0.13u
xq3 bias injct source vss sg13_lv_nmos w={width} l={length} m={cascodes}
xsw_upper source sel middle vss sg13_lv_nmos w={2*width} l=0.13u m={cascodes}
xpu middle sel vdd vdd sg13_lv_pmos w=0.15u l=5u
xsw_lower middle sel diode vss sg13_lv_nmos w={2*width} l=0.13u m={cascodes}
xq2 diode diode vss vss sg13_lv_nmos w={width} l={length} m={fingers}
.ends output_branch
