* Finger study variant: Q3 and Q4 gates shifted below INJCT
*
* The Q3 and Q4 gates sit on a line N that a source follower and a wide
* diode hold one difference of gate voltages below INJCT, so that Q4 has
* more drain voltage than gate voltage. The two bias currents are ideal
* sources, and branches B connect through ideal switches as in plain.sp.
* This variant only asks whether such a shift can work at all, and no ideal
* element may stay in a drawn cell.
.subckt finger injct bias sel_in_a sel_in_b sel_out_a sel_out_b vdd vss width=2u length=5u ratio=1
.model ideal_switch sw vt=0.5 vh=0.05 ron=1m roff=1e18
xfollower vdd injct shift vss sg13_lv_nmos w=1u l=2u
xdiode line line shift vss sg13_lv_nmos w=1u l=2u m=8
ifollow vdd line 50n
isink shift vss 100n
xq4 injct line drain_in vss sg13_lv_nmos w={width} l={length} m={4*ratio}
xq1 drain_in drain_out vss vss sg13_lv_nmos w={width} l={length} m=4
xq3 bias line drain_out vss sg13_lv_nmos w={width} l={length} m={4*ratio}
xq2 drain_out drain_out vss vss sg13_lv_nmos w={width} l={length} m=4
sinput injct drain_q4_b sel_in_b vss ideal_switch
xq4_b drain_q4_b line drain_q1_b vss sg13_lv_nmos w={width} l={length} m={8*ratio}
xq1_b drain_q1_b drain_out vss vss sg13_lv_nmos w={width} l={length} m=8
soutput bias drain_q3_b sel_out_b vss ideal_switch
xq3_b drain_q3_b line diode_b vss sg13_lv_nmos w={width} l={length} m={8*ratio}
sdiode diode_b drain_out sel_out_b vss ideal_switch
xq2_b diode_b drain_out vss vss sg13_lv_nmos w={width} l={length} m=8
.ends finger
