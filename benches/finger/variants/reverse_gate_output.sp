* Finger study variant: own gate steering of output Q3, input as switched
*
* Output branches take the Q3 gate steering and the Q3 source pull-up of
* reverse_gate_pullup.sp. An unselected Q3 then has its gate at VSS and its
* source at VDD, so it is reverse-biased by BIAS whatever INJCT is, and the
* branch keeps one unit series switch. The narrow transmission gate on the Q3
* gates of an unselected branch leaks from INJCT to VSS. Input branches are
* those of switched.sp, because a pull-up on an input branch can only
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

* Output branch: Q3 with steered gate and its source pulled up when unselected
.subckt output_branch injct bias gate sel vdd vss width=2u length=5u fingers=1 cascodes=1
xinvp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgn diode sel gate vss sg13_lv_nmos w=1u l=0.13u
xtgp diode selb gate vdd sg13_lv_pmos w=1u l=0.13u
xpd diode selb vss vss sg13_lv_nmos w=1u l=0.13u
xtgn_q3 gate_q3 sel injct vss sg13_lv_nmos w=0.15u l=0.13u
xtgp_q3 gate_q3 selb injct vdd sg13_lv_pmos w=0.15u l=0.13u
xpd_q3 gate_q3 selb vss vss sg13_lv_nmos w=0.15u l=0.13u
xq3 bias gate_q3 source vss sg13_lv_nmos w={width} l={length} m={cascodes}
xpu source sel vdd vdd sg13_lv_pmos w=0.15u l=5u
xsw source sel diode vss sg13_lv_nmos w={width} l=0.13u m={cascodes}
xq2 diode diode vss vss sg13_lv_nmos w={width} l={length} m={fingers}
.ends output_branch
