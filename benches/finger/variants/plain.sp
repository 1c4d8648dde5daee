* Finger study variant: plain Wilson with ideal branch switches
*
* Four-transistor Wilson of unit fingers, four in each branch A and eight in
* each branch B. Branches B connect through ideal switches that neither leak
* nor drop, so this is the mirror without any branch circuit, for comparison.
* No ideal element may stay in a drawn cell.
.subckt finger injct bias sel_in_a sel_in_b sel_out_a sel_out_b vdd vss width=2u length=5u ratio=1
xq4 injct injct drain_in vss sg13_lv_nmos w={width} l={length} m={4*ratio}
xq1 drain_in drain_out vss vss sg13_lv_nmos w={width} l={length} m=4
xq3 bias injct drain_out vss sg13_lv_nmos w={width} l={length} m={4*ratio}
xq2 drain_out drain_out vss vss sg13_lv_nmos w={width} l={length} m=4
xideal injct bias drain_out sel_in_b sel_out_b vss ideal_branches width={width} length={length} ratio={ratio}
.ends finger

* Branches B behind ideal switches
.subckt ideal_branches injct bias gate sel_in sel_out vss width=2u length=5u ratio=1
.model ideal_switch sw vt=0.5 vh=0.05 ron=1m roff=1e18
sinput injct drain_q4 sel_in vss ideal_switch
xq4 drain_q4 drain_q4 drain_q1 vss sg13_lv_nmos w={width} l={length} m={8*ratio}
xq1 drain_q1 gate vss vss sg13_lv_nmos w={width} l={length} m=8
soutput bias drain_q3 sel_out vss ideal_switch
xq3 drain_q3 injct diode vss sg13_lv_nmos w={width} l={length} m={8*ratio}
sdiode diode gate sel_out vss ideal_switch
xq2 diode gate vss vss sg13_lv_nmos w={width} l={length} m=8
.ends ideal_branches
