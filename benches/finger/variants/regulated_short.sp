* Finger study variant: regulated drain with minimum-length Q3 and Q4
*
* The branch circuit of the first PCMA, except that the input side has one
* common node C for the drains of every selected Q1 switch, and one Q4 from
* INJCT to C whose gate an amplifier drives so that C equals the gate line,
* which is the drain of every selected Q2. The amplifier is a pMOS pair with
* an nMOS mirror load. Its tail is a replica of one Q1 finger on the gate
* line, mirrored from VDD, so it follows the mirror current and is off when
* nothing is injected. The outputs keep a Q3 finger for each Q2 finger.
* Q3 and Q4 here are minimum-length fingers of the unit width. The drain
* regulation frees them from matching Q3 to Q4, and at zero gate voltage at
* ff, 125 C the minimum length conducts a quarter of what a long device does,
* which lowers the floor that Q3 sets when INJCT falls towards VSS.
.subckt finger injct bias sel_in_a sel_in_b sel_out_a sel_out_b vdd vss width=2u length=5u ratio=1
xq4 injct regulate common vss sg13_lv_nmos w={width} l=0.13u m={12*ratio}
xin_a common gate sel_in_a vdd vss input_branch width={width} length={length} fingers=4 switches={4*ratio}
xin_b common gate sel_in_b vdd vss input_branch width={width} length={length} fingers=8 switches={8*ratio}
xout_a injct bias gate sel_out_a vdd vss output_branch width={width} length={length} fingers=4 cascodes={4*ratio}
xout_b injct bias gate sel_out_b vdd vss output_branch width={width} length={length} fingers=8 cascodes={8*ratio}
xamp common gate regulate vdd vss drain_amplifier width={width} length={length}
vdrain_in xin_a.drain drain_in 0
vdrain_out xout_a.diode drain_out 0
.ends finger

* Drain amplifier: output rises when C falls under the gate line
.subckt drain_amplifier common gate output vdd vss width=2u length=5u
xreplica mirror gate vss vss sg13_lv_nmos w={width} l={length}
xmirror mirror mirror vdd vdd sg13_lv_pmos w=8u l=0.5u
xtail tail mirror vdd vdd sg13_lv_pmos w=8u l=0.5u m=2
xpair_gate load gate tail vdd sg13_lv_pmos w=8u l=0.5u
xpair_common output common tail vdd sg13_lv_pmos w=8u l=0.5u
xload load load vss vss sg13_lv_nmos w=2u l=2u
xload_out output load vss vss sg13_lv_nmos w=2u l=2u
.ends drain_amplifier

* Input branch: series switch from C, Q1 with steered gate
.subckt input_branch common gate sel vdd vss width=2u length=5u fingers=1 switches=1
xinvp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgn gate_q1 sel gate vss sg13_lv_nmos w=1u l=0.13u
xtgp gate_q1 selb gate vdd sg13_lv_pmos w=1u l=0.13u
xpd gate_q1 selb vss vss sg13_lv_nmos w=1u l=0.13u
xsw common sel drain vss sg13_lv_nmos w={width} l=0.13u m={switches}
xq1 drain gate_q1 vss vss sg13_lv_nmos w={width} l={length} m={fingers}
.ends input_branch

* Output branch: Q3 from BIAS, series switch, Q2 diodes steered to the gate line
.subckt output_branch injct bias gate sel vdd vss width=2u length=5u fingers=1 cascodes=1
xinvp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xtgn diode sel gate vss sg13_lv_nmos w=1u l=0.13u
xtgp diode selb gate vdd sg13_lv_pmos w=1u l=0.13u
xpd diode selb vss vss sg13_lv_nmos w=1u l=0.13u
xq3 bias injct source vss sg13_lv_nmos w={width} l=0.13u m={cascodes}
xsw source sel diode vss sg13_lv_nmos w={width} l=0.13u m={cascodes}
xq2 diode diode vss vss sg13_lv_nmos w={width} l={length} m={fingers}
.ends output_branch
