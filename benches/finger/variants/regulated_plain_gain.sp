* Finger study variant: regulated plain Wilson with a high-gain amplifier
*
* One Q4 from INJCT to the common node C, whose gate the drain amplifier of
* regulated.sp drives so that C equals the gate line, with four Q1 fingers in
* branch A and eight in branch B on C. Branches B connect through ideal
* switches that neither leak nor drop, so this shows what the regulation
* gives without any branch circuit. No ideal element may stay in a drawn cell.
* The amplifier here has a 4 um long pMOS pair and 10 um long loads for more
* gain, which lowers its systematic offset, but needs more gate voltage on
* the pair, which takes room from Q4's gate at the slow corners.
.subckt finger injct bias sel_in_a sel_in_b sel_out_a sel_out_b vdd vss width=2u length=5u ratio=1
.model ideal_switch sw vt=0.5 vh=0.05 ron=1m roff=1e18
xq4 injct regulate drain_in vss sg13_lv_nmos w={width} l={length} m={12*ratio}
xq1 drain_in drain_out vss vss sg13_lv_nmos w={width} l={length} m=4
sinput drain_in drain_b sel_in_b vss ideal_switch
xq1_b drain_b drain_out vss vss sg13_lv_nmos w={width} l={length} m=8
xq3 bias injct drain_out vss sg13_lv_nmos w={width} l={length} m={4*ratio}
xq2 drain_out drain_out vss vss sg13_lv_nmos w={width} l={length} m=4
soutput bias drain_q3_b sel_out_b vss ideal_switch
xq3_b drain_q3_b injct diode_b vss sg13_lv_nmos w={width} l={length} m={8*ratio}
sdiode diode_b drain_out sel_out_b vss ideal_switch
xq2_b diode_b drain_out vss vss sg13_lv_nmos w={width} l={length} m=8
xamp drain_in drain_out regulate vdd vss drain_amplifier width={width} length={length}
.ends finger

* Drain amplifier: output rises when C falls under the gate line
.subckt drain_amplifier common gate output vdd vss width=2u length=5u
xreplica mirror gate vss vss sg13_lv_nmos w={width} l={length}
xmirror mirror mirror vdd vdd sg13_lv_pmos w=8u l=4u
xtail tail mirror vdd vdd sg13_lv_pmos w=8u l=4u m=2
xpair_gate load gate tail vdd sg13_lv_pmos w=8u l=4u
xpair_common output common tail vdd sg13_lv_pmos w=8u l=4u
xload load load vss vss sg13_lv_nmos w=2u l=10u
xload_out output load vss vss sg13_lv_nmos w=2u l=10u
.ends drain_amplifier
