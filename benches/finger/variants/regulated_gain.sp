* Finger study variant: high-gain regulated drain with the branch circuit
*
* The input side of regulated.sp, one Q4 from INJCT to the common node C with
* its gate driven by the drain amplifier so that C equals the gate line, and
* the output branches of reverse_gate_output.sp, whose unselected Q3 has its
* gate at VSS and its source at VDD, so that BIAS reverse-biases it. An
* unselected input branch is only switched off, because its switch can be
* reverse-biased by no more than C, which is a few tens of mV at ff_hot.
* Each input branch has one 1 um switch finger whatever its finger count,
* because it carries at most the injection and its leakage at ff_hot comes
* out of C. The drain amplifier is that of regulated_plain_gain.sp, with a
* 4 um long pMOS pair and 10 um long loads, for a lower systematic offset.
* A MIM capacitor of about 0.5 pF from the amplifier output to INJCT splits
* the poles of the two loops. Without it the loop oscillates when INJCT is fed
* by an ideal source, and with 0.1 pF it still does at ss, -40 C and 1 uA
* per finger (design review, row 28). It is open at DC.
.subckt finger injct bias sel_in_a sel_in_b sel_out_a sel_out_b vdd vss width=2u length=5u ratio=1
xq4 injct regulate common vss sg13_lv_nmos w={width} l={length} m={12*ratio}
xin_a common gate sel_in_a vdd vss input_branch width={width} length={length} fingers=4 switches=1
xin_b common gate sel_in_b vdd vss input_branch width={width} length={length} fingers=8 switches=1
xout_a injct bias gate sel_out_a vdd vss output_branch width={width} length={length} fingers=4 cascodes={4*ratio}
xout_b injct bias gate sel_out_b vdd vss output_branch width={width} length={length} fingers=8 cascodes={8*ratio}
xamp common gate regulate vdd vss drain_amplifier width={width} length={length}
xmiller regulate injct cap_cmim w=18.3u l=18.3u
vdrain_in xin_a.drain drain_in 0
vdrain_out xout_a.diode drain_out 0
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

* Input branch: series switch from C, Q1 with steered gate
.subckt input_branch common gate sel vdd vss width=2u length=5u fingers=1 switches=1
xinvp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgn gate_q1 sel gate vss sg13_lv_nmos w=1u l=0.13u
xtgp gate_q1 selb gate vdd sg13_lv_pmos w=1u l=0.13u
xpd gate_q1 selb vss vss sg13_lv_nmos w=1u l=0.13u
xsw common sel drain vss sg13_lv_nmos w=1u l=0.13u m={switches}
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
