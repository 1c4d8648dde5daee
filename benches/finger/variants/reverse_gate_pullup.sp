* Finger study variant: own gate steering with inner nodes pulled to VDD
*
* Gate steering of reverse_gate.sp and pull-ups of reverse_pullup.sp together.
* In an unselected output branch Q3 has its gate at VSS and its source at VDD,
* so it is reverse-biased by BIAS whatever INJCT is. In an unselected input
* branch Q4 has its gate at VSS and the switch below it has its lower terminal
* at the Q4 source, which the pull-up lifts above INJCT, so both are
* reverse-biased. The narrow transmission gates of unselected branches leak
* from INJCT, and the pull-ups of selected branches leak into them.
.subckt finger injct bias sel_in_a sel_in_b sel_out_a sel_out_b vdd vss width=2u length=5u ratio=1
xin_a injct gate sel_in_a vdd vss input_branch width={width} length={length} fingers=4 cascodes={4*ratio}
xin_b injct gate sel_in_b vdd vss input_branch width={width} length={length} fingers=8 cascodes={8*ratio}
xout_a injct bias gate sel_out_a vdd vss output_branch width={width} length={length} fingers=4 cascodes={4*ratio}
xout_b injct bias gate sel_out_b vdd vss output_branch width={width} length={length} fingers=8 cascodes={8*ratio}
vdrain_in xin_a.drain drain_in 0
vdrain_out xout_a.diode drain_out 0
.ends finger

* Input branch: Q4 with steered gate, series switch, Q1 drain pulled up when unselected
.subckt input_branch injct gate sel vdd vss width=2u length=5u fingers=1 cascodes=1
xinvp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgn gate_q1 sel gate vss sg13_lv_nmos w=1u l=0.13u
xtgp gate_q1 selb gate vdd sg13_lv_pmos w=1u l=0.13u
xpd gate_q1 selb vss vss sg13_lv_nmos w=1u l=0.13u
xtgn_q4 gate_q4 sel injct vss sg13_lv_nmos w=0.15u l=0.13u
xtgp_q4 gate_q4 selb injct vdd sg13_lv_pmos w=0.15u l=0.13u
xpd_q4 gate_q4 selb vss vss sg13_lv_nmos w=0.15u l=0.13u
xq4 injct gate_q4 source vss sg13_lv_nmos w={width} l={length} m={cascodes}
xsw source sel drain vss sg13_lv_nmos w={width} l=0.13u m={cascodes}
xpu drain sel vdd vdd sg13_lv_pmos w=0.15u l=5u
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
