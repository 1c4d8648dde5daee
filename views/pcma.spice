* dubiq wrote this netlist: pcma of design demonstrator, 180 devices
*
* Four-transistor Wilson mirror with 3 input and 3 output branches.
* GATE is the common gate line of the selected Q1 and Q2 fingers.
.subckt pcma INJCT BIAS SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 VDD VSS

* Input branch 1, SEL1, Q1 2 fingers, Q4 2 fingers
XINVP_1 SELB1 SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINVN_1 SELB1 SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTGN_1 G1 SEL1 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTGP_1 G1 SELB1 GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD_1 G1 SELB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XQ4_1_1 INJCT INJCT A1 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ4_1_2 INJCT INJCT A1 VSS sg13_lv_nmos w=2u l=5u ng=1
XSW_1_1 A1 SEL1 C1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_1_2 A1 SEL1 C1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XQ1_1_1 C1 G1 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ1_1_2 C1 G1 VSS VSS sg13_lv_nmos w=2u l=5u ng=1

* Input branch 2, SEL2, Q1 3 fingers, Q4 3 fingers
XINVP_2 SELB2 SEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINVN_2 SELB2 SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTGN_2 G2 SEL2 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTGP_2 G2 SELB2 GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD_2 G2 SELB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XQ4_2_1 INJCT INJCT A2 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ4_2_2 INJCT INJCT A2 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ4_2_3 INJCT INJCT A2 VSS sg13_lv_nmos w=2u l=5u ng=1
XSW_2_1 A2 SEL2 C2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_2_2 A2 SEL2 C2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_2_3 A2 SEL2 C2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XQ1_2_1 C2 G2 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ1_2_2 C2 G2 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ1_2_3 C2 G2 VSS VSS sg13_lv_nmos w=2u l=5u ng=1

* Input branch 3, SEL3, Q1 10 fingers, Q4 10 fingers
XINVP_3 SELB3 SEL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINVN_3 SELB3 SEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTGN_3 G3 SEL3 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTGP_3 G3 SELB3 GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD_3 G3 SELB3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XQ4_3_1 INJCT INJCT A3 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ4_3_2 INJCT INJCT A3 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ4_3_3 INJCT INJCT A3 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ4_3_4 INJCT INJCT A3 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ4_3_5 INJCT INJCT A3 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ4_3_6 INJCT INJCT A3 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ4_3_7 INJCT INJCT A3 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ4_3_8 INJCT INJCT A3 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ4_3_9 INJCT INJCT A3 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ4_3_10 INJCT INJCT A3 VSS sg13_lv_nmos w=2u l=5u ng=1
XSW_3_1 A3 SEL3 C3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_3_2 A3 SEL3 C3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_3_3 A3 SEL3 C3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_3_4 A3 SEL3 C3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_3_5 A3 SEL3 C3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_3_6 A3 SEL3 C3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_3_7 A3 SEL3 C3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_3_8 A3 SEL3 C3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_3_9 A3 SEL3 C3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_3_10 A3 SEL3 C3 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XQ1_3_1 C3 G3 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ1_3_2 C3 G3 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ1_3_3 C3 G3 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ1_3_4 C3 G3 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ1_3_5 C3 G3 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ1_3_6 C3 G3 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ1_3_7 C3 G3 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ1_3_8 C3 G3 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ1_3_9 C3 G3 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ1_3_10 C3 G3 VSS VSS sg13_lv_nmos w=2u l=5u ng=1

* Output branch 1, SEL4, Q2 5 fingers, Q3 5 fingers
XINVP_4 SELB4 SEL4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINVN_4 SELB4 SEL4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTGN_4 X4 SEL4 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTGP_4 X4 SELB4 GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD_4 X4 SELB4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XQ3_4_1 BIAS INJCT B4 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_4_2 BIAS INJCT B4 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_4_3 BIAS INJCT B4 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_4_4 BIAS INJCT B4 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_4_5 BIAS INJCT B4 VSS sg13_lv_nmos w=2u l=5u ng=1
XSW_4_1 B4 SEL4 X4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_4_2 B4 SEL4 X4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_4_3 B4 SEL4 X4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_4_4 B4 SEL4 X4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSW_4_5 B4 SEL4 X4 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XQ2_4_1 X4 X4 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_4_2 X4 X4 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_4_3 X4 X4 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_4_4 X4 X4 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_4_5 X4 X4 VSS VSS sg13_lv_nmos w=2u l=5u ng=1

* Output branch 2, SEL5, Q2 10 fingers, Q3 10 fingers
XINVP_5 SELB5 SEL5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINVN_5 SELB5 SEL5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTGN_5 X5 SEL5 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTGP_5 X5 SELB5 GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD_5 X5 SELB5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XQ3_5_1 BIAS INJCT B5 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_5_2 BIAS INJCT B5 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_5_3 BIAS INJCT B5 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_5_4 BIAS INJCT B5 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_5_5 BIAS INJCT B5 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_5_6 BIAS INJCT B5 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_5_7 BIAS INJCT B5 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_5_8 BIAS INJCT B5 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_5_9 BIAS INJCT B5 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_5_10 BIAS INJCT B5 VSS sg13_lv_nmos w=2u l=5u ng=1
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
XQ2_5_1 X5 X5 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_5_2 X5 X5 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_5_3 X5 X5 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_5_4 X5 X5 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_5_5 X5 X5 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_5_6 X5 X5 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_5_7 X5 X5 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_5_8 X5 X5 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_5_9 X5 X5 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_5_10 X5 X5 VSS VSS sg13_lv_nmos w=2u l=5u ng=1

* Output branch 3, SEL6, Q2 20 fingers, Q3 20 fingers
XINVP_6 SELB6 SEL6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINVN_6 SELB6 SEL6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XTGN_6 X6 SEL6 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTGP_6 X6 SELB6 GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD_6 X6 SELB6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XQ3_6_1 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_2 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_3 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_4 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_5 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_6 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_7 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_8 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_9 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_10 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_11 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_12 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_13 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_14 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_15 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_16 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_17 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_18 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_19 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
XQ3_6_20 BIAS INJCT B6 VSS sg13_lv_nmos w=2u l=5u ng=1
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
XQ2_6_1 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_2 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_3 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_4 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_5 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_6 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_7 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_8 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_9 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_10 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_11 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_12 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_13 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_14 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_15 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_16 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_17 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_18 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_19 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1
XQ2_6_20 X6 X6 VSS VSS sg13_lv_nmos w=2u l=5u ng=1

.ends pcma
