* Finger study variant: own gate steering of Q3 and Q4
*
* Each branch keeps the one series switch of the present circuit. The gates
* of its Q4 or Q3 fingers no longer sit on INJCT directly but on a gate node
* of the branch, which a narrow transmission gate joins to INJCT when the
* branch is selected and a narrow nMOS pulls to VSS when it is not. An
* unselected Q3 or Q4 then stands off in series with the switch, and the node
* between them rises a little and reverse-biases Q3 or Q4. The transmission
* gate of an unselected branch leaks from INJCT to the pulled-down node.
.subckt finger injct bias sel_in_a sel_in_b sel_out_a sel_out_b vdd vss width=2u length=5u ratio=1
xin_a injct gate sel_in_a vdd vss input_branch width={width} length={length} fingers=4 cascodes={4*ratio}
xin_b injct gate sel_in_b vdd vss input_branch width={width} length={length} fingers=8 cascodes={8*ratio}
xout_a injct bias gate sel_out_a vdd vss output_branch width={width} length={length} fingers=4 cascodes={4*ratio}
xout_b injct bias gate sel_out_b vdd vss output_branch width={width} length={length} fingers=8 cascodes={8*ratio}
vdrain_in xin_a.drain drain_in 0
vdrain_out xout_a.diode drain_out 0
.ends finger

* Input branch: Q4 with steered gate, series switch, Q1 with steered gate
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
xq1 drain gate_q1 vss vss sg13_lv_nmos w={width} l={length} m={fingers}
.ends input_branch

* Output branch: Q3 with steered gate, series switch, Q2 diodes steered to the gate line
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
xsw source sel diode vss sg13_lv_nmos w={width} l=0.13u m={cascodes}
xq2 diode diode vss vss sg13_lv_nmos w={width} l={length} m={fingers}
.ends output_branch
