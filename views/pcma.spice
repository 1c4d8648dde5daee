* dubiq wrote this netlist: pcma of design demonstrator, 203 devices
*
* Wilson mirror with a regulated drain, 3 input and 3 output branches.
* GATE is the common gate line of the selected Q1 and Q2 fingers. Every Q4
* finger is part of one common Q4 from INJCT to COMMON, whose gate REGULATE
* the drain amplifier drives so that COMMON follows GATE. An unselected
* output branch has its Q3 gate at VSS and its Q3 source at VDD.
.subckt pcma INJCT BIAS SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 VDD VSS

* Common Q4, 15 fingers, and drain amplifier
XQ4_1 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_2 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_3 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_4 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_5 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_6 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_7 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_8 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_9 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_10 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_11 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_12 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_13 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_14 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XQ4_15 INJCT REGULATE COMMON VSS sg13_lv_nmos w=2u l=10u ng=1
XREPLICA MIRROR GATE VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XMIRROR_1 MIRROR MIRROR VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XMIRROR_2 MIRROR MIRROR VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XMIRROR_3 MIRROR MIRROR VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XMIRROR_4 MIRROR MIRROR VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XTAIL_1 TAIL MIRROR VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XTAIL_2 TAIL MIRROR VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XTAIL_3 TAIL MIRROR VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XTAIL_4 TAIL MIRROR VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XTAIL_5 TAIL MIRROR VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XTAIL_6 TAIL MIRROR VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XTAIL_7 TAIL MIRROR VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XTAIL_8 TAIL MIRROR VDD VDD sg13_lv_pmos w=2u l=4u ng=1
XPAIR_GATE_1 LOAD GATE TAIL VDD sg13_lv_pmos w=2u l=4u ng=1
XPAIR_GATE_2 LOAD GATE TAIL VDD sg13_lv_pmos w=2u l=4u ng=1
XPAIR_GATE_3 LOAD GATE TAIL VDD sg13_lv_pmos w=2u l=4u ng=1
XPAIR_GATE_4 LOAD GATE TAIL VDD sg13_lv_pmos w=2u l=4u ng=1
XPAIR_COMMON_1 REGULATE COMMON TAIL VDD sg13_lv_pmos w=2u l=4u ng=1
XPAIR_COMMON_2 REGULATE COMMON TAIL VDD sg13_lv_pmos w=2u l=4u ng=1
XPAIR_COMMON_3 REGULATE COMMON TAIL VDD sg13_lv_pmos w=2u l=4u ng=1
XPAIR_COMMON_4 REGULATE COMMON TAIL VDD sg13_lv_pmos w=2u l=4u ng=1
XLOAD LOAD LOAD VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XLOAD_OUT REGULATE LOAD VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XMILLER REGULATE INJCT cap_cmim w=18.3u l=18.3u

* Input branch 1, SEL1, Q1 2 fingers, Q4 2 fingers in the common Q4
XINVP_1 SELB1 SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINVN_1 SELB1 SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTGN_1 G1 SEL1 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTGP_1 G1 SELB1 GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD_1 G1 SELB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSW_1 COMMON SEL1 D1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XQ1_1_1 D1 G1 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ1_1_2 D1 G1 VSS VSS sg13_lv_nmos w=2u l=10u ng=1

* Input branch 2, SEL2, Q1 3 fingers, Q4 3 fingers in the common Q4
XINVP_2 SELB2 SEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINVN_2 SELB2 SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTGN_2 G2 SEL2 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTGP_2 G2 SELB2 GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD_2 G2 SELB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSW_2 COMMON SEL2 D2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XQ1_2_1 D2 G2 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ1_2_2 D2 G2 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ1_2_3 D2 G2 VSS VSS sg13_lv_nmos w=2u l=10u ng=1

* Input branch 3, SEL3, Q1 10 fingers, Q4 10 fingers in the common Q4
XINVP_3 SELB3 SEL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINVN_3 SELB3 SEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTGN_3 G3 SEL3 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTGP_3 G3 SELB3 GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD_3 G3 SELB3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSW_3 COMMON SEL3 D3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XQ1_3_1 D3 G3 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ1_3_2 D3 G3 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ1_3_3 D3 G3 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ1_3_4 D3 G3 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ1_3_5 D3 G3 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ1_3_6 D3 G3 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ1_3_7 D3 G3 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ1_3_8 D3 G3 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ1_3_9 D3 G3 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ1_3_10 D3 G3 VSS VSS sg13_lv_nmos w=2u l=10u ng=1

* Output branch 1, SEL4, Q2 5 fingers, Q3 5 fingers
XINVP_4 SELB4 SEL4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINVN_4 SELB4 SEL4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTGN_4 X4 SEL4 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTGP_4 X4 SELB4 GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD_4 X4 SELB4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCGN_4 H4 SEL4 INJCT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCGP_4 H4 SELB4 INJCT VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XCPD_4 H4 SELB4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPU_4 B4 SEL4 VDD VDD sg13_lv_pmos w=0.3u l=5u ng=1
XQ3_4_1 BIAS H4 B4 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_4_2 BIAS H4 B4 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_4_3 BIAS H4 B4 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_4_4 BIAS H4 B4 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_4_5 BIAS H4 B4 VSS sg13_lv_nmos w=2u l=10u ng=1
XSW_4_1 B4 SEL4 X4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_4_2 B4 SEL4 X4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_4_3 B4 SEL4 X4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_4_4 B4 SEL4 X4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_4_5 B4 SEL4 X4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XQ2_4_1 X4 X4 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_4_2 X4 X4 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_4_3 X4 X4 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_4_4 X4 X4 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_4_5 X4 X4 VSS VSS sg13_lv_nmos w=2u l=10u ng=1

* Output branch 2, SEL5, Q2 10 fingers, Q3 10 fingers
XINVP_5 SELB5 SEL5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINVN_5 SELB5 SEL5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTGN_5 X5 SEL5 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTGP_5 X5 SELB5 GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD_5 X5 SELB5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCGN_5 H5 SEL5 INJCT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCGP_5 H5 SELB5 INJCT VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XCPD_5 H5 SELB5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPU_5 B5 SEL5 VDD VDD sg13_lv_pmos w=0.3u l=5u ng=1
XQ3_5_1 BIAS H5 B5 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_5_2 BIAS H5 B5 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_5_3 BIAS H5 B5 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_5_4 BIAS H5 B5 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_5_5 BIAS H5 B5 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_5_6 BIAS H5 B5 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_5_7 BIAS H5 B5 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_5_8 BIAS H5 B5 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_5_9 BIAS H5 B5 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_5_10 BIAS H5 B5 VSS sg13_lv_nmos w=2u l=10u ng=1
XSW_5_1 B5 SEL5 X5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_5_2 B5 SEL5 X5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_5_3 B5 SEL5 X5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_5_4 B5 SEL5 X5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_5_5 B5 SEL5 X5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_5_6 B5 SEL5 X5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_5_7 B5 SEL5 X5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_5_8 B5 SEL5 X5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_5_9 B5 SEL5 X5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_5_10 B5 SEL5 X5 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XQ2_5_1 X5 X5 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_5_2 X5 X5 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_5_3 X5 X5 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_5_4 X5 X5 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_5_5 X5 X5 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_5_6 X5 X5 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_5_7 X5 X5 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_5_8 X5 X5 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_5_9 X5 X5 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_5_10 X5 X5 VSS VSS sg13_lv_nmos w=2u l=10u ng=1

* Output branch 3, SEL6, Q2 20 fingers, Q3 20 fingers
XINVP_6 SELB6 SEL6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINVN_6 SELB6 SEL6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTGN_6 X6 SEL6 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTGP_6 X6 SELB6 GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD_6 X6 SELB6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCGN_6 H6 SEL6 INJCT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCGP_6 H6 SELB6 INJCT VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XCPD_6 H6 SELB6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPU_6 B6 SEL6 VDD VDD sg13_lv_pmos w=0.3u l=5u ng=1
XQ3_6_1 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_2 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_3 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_4 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_5 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_6 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_7 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_8 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_9 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_10 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_11 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_12 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_13 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_14 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_15 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_16 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_17 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_18 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_19 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XQ3_6_20 BIAS H6 B6 VSS sg13_lv_nmos w=2u l=10u ng=1
XSW_6_1 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_2 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_3 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_4 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_5 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_6 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_7 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_8 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_9 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_10 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_11 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_12 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_13 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_14 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_15 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_16 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_17 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_18 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_19 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_6_20 B6 SEL6 X6 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XQ2_6_1 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_2 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_3 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_4 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_5 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_6 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_7 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_8 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_9 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_10 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_11 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_12 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_13 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_14 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_15 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_16 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_17 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_18 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_19 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1
XQ2_6_20 X6 X6 VSS VSS sg13_lv_nmos w=2u l=10u ng=1

.ends pcma
