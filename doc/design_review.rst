Design review
=============

This table holds the findings of the review of the plan made before any design work (*Design review of the plan*, rows 1 to 12), of a second review of the plan (issue *Cases from a second review of the plan*, rows 13 to 17), of the runs of the first PCMA (rows 18 to 20), of the review of the changed plan (*Design review of the plan*, section *Review of the changed plan: mirror at every corner*, findings 15 and 17 as rows 21 and 22), of the finger study (rows 23 to 27), and of a review of the circuit that the study proposes, by a reviewer who saw only the specification, the plan and the proposal (rows 28 to 37), of drawing that circuit in the netlister and the tiler (rows 38 to 40), of a review of the drawn demonstrator by a second reviewer who saw only the specification, the plan, the PCMA guide and the netlist (rows 41 to 50), of the circuit under test, its switches and the currents bench (finding 16 of the review of the changed plan as row 51, and rows 52 to 54), of a review of that work by a reviewer who saw only the specification, the plan, the guide *Circuit under test and switches*, the design file, the netlists, the currents decks and the committed currents (rows 55 to 63), of the first runs of the sizer (rows 64 and 65), of a review of the sizer by a reviewer who saw only the specification, the plan, the guide *Sizer*, its source, its inputs and its report (rows 66 to 72), and of the denser array of the tiler (rows 73 to 80) and of a review of it by a reviewer who saw only the specification, the plan, the issue and the guide's section Layout and ran the tiler, DRC, LVS and Magic outside the repository (rows 81 to 86), and of the sizer that maximises coverage within the drawn box (findings 18, 19 and 22 of the review of the changed plan, section *Review of the changed plan: coverage*, as rows 87 to 89, and row 90), and of a review of that sizer by a reviewer who saw only the plan, the guide *Sizer*, its source and its report and ran it outside the repository (rows 91 to 97), and of the bands of the test temperatures (finding 21 of the review of the changed plan as row 98, and rows 99 and 100), and of the VREF remark of the design file (row 101). That reviewer's scripts and runs are not kept. That reviewer rebuilt the sizer's model in Python outside the repository and matched its counts, so the rows give the reviewer's figures and the project's own run that covers each. Findings 13, 14, 15 and 17 of the review of the changed plan are rows 64, 10, 21 and 22 here, with the area side of finding 14 under row 9. That reviewer's decks ran outside the repository and are not kept, and the rows say where a figure rests on a stand-in circuit of the reviewer's. Its decks too ran outside the repository on the extracted netlist and are not kept. That reviewer's decks ran outside the repository and are not kept, so the rows give their figures and the study's own run that covers each one where there is one. For each failing case you find its severity, the fix or the reason for none, and the test or sign-off row that covers it, and where a part is not built yet you find the open item in ``signoff/pending`` that tracks it.

.. list-table::
   :header-rows: 1
   :widths: 3 27 9 33 28

   * - \#
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A three-transistor Wilson gives Q1 one V_GS of Q3 more drain voltage than Q2, so the gain is 14 % to 19 % low at tt from 200 nA to 5 uA and 20 % low at ss_cold. Matched series switches cannot cancel this, because their drop grows with the current.
     - blocks the design
     - Fixed in the netlister, which draws the four-transistor Wilson with a diode Q4 above each input finger.
     - The gain bench ``build/benches/gain.sp`` on the extracted netlist, rows ``gain_error`` at nine corners and ``gain_error_mc`` with 40 samples. At tt the first PCMA errs by -0.17 % to +1.24 % (``signoff run signoff/core.toml``).
   * - 2
     - No single finger covers both 200 nA at ff_hot and 5 uA at ss_cold. A long finger keeps the floor low at ff_hot but lifts INJCT above VDD at ss_cold.
     - blocks the design
     - Open. A finger study at all nine corners comes before the sizer, and two finger ranges selected by the activation word are used if one finger cannot cover the range. The demonstrator's finger of 2 um by 5 um is provisional until then.
     - The finger study is not built yet (``unbuilt:study:finger``). Row ``gain_error`` at ff_hot and ss_cold covers the present finger.
   * - 3
     - One activation word per vector cannot serve both tested halves, because the two halves of one vector can need windows that do not overlap. Any single word then gives a false flag or a miss in one phase.
     - breaks a row
     - The picker gives one word per vector and tested half, and the scan register is reloaded between the two phases.
     - Not built yet. Tracked by ``unbuilt:tool:pick``, ``unbuilt:cell:isr`` and ``unbuilt:bench:evaluate_all``.
   * - 4
     - The circuit under test draws 10 nA to 55 nA per half at tt, while a mirror state with nothing injected already sinks about 34 nA. This row takes that floor from the review of the plan without a corner or a design, and the run that gave it is not recorded in the repository. A defect current below the floor never lifts the tested ground to VREF.
     - breaks a row
     - A mirror table from zero injection to 5 uA, floor included, serves the picker below 200 nA, and a vector whose defect current lies under the floor is marked untestable. Long fingers lower the floor, and the circuit under test is sized from a measured cost table.
     - Not built yet. Tracked by ``unbuilt:bench:mirror``, ``unbuilt:tool:pick``, ``unbuilt:cell:cut`` and ``unbuilt:bench:evaluate_all``.
   * - 5
     - The input voltage V_INJ rises with the current per active input finger and cuts the injecting half's current. A pick from a per-corner table alone sank 0.73 times the tested current and gave a false flag.
     - breaks a row
     - The input voltage is tabulated per finger current, and the picker solves the fixed point for every candidate state.
     - Not built yet (``unbuilt:tool:pick``).
   * - 6
     - A raised virtual ground gives negative currents, such as gate current into inputs held at 0 V. A reader that refuses negative values stops on the output of the project's own bench.
     - blocks the design
     - The currents reader takes signed currents and refuses only missing, non-finite or duplicate values. A vector and half whose injection or defect current is not above zero is untestable.
     - Test ``valid_file_keeps_negative_currents`` and the NaN and infinity cases of ``refusals_name_the_line`` in ``tests/currents.rs``. The committed currents of the demonstrator hold negative values at every corner (guide *Circuit under test and switches*, section Currents at VREF). The untestable rule waits for the sizer and the picker (``unbuilt:tool:size``, ``unbuilt:tool:pick``).
   * - 7
     - The off ground switch of the tested half leaks about 0.23 uA at ff_hot, which a currents bench with the circuit under test alone does not see. A state picked inside the window then sank exactly the defective current and missed it.
     - breaks a row
     - The currents bench simulates each half with everything on its virtual ground in test mode. That is the off ground switch, the steering switches, the idle bridge cell and the comparator input.
     - The currents bench (``make currents``) sweeps each half with its off ground switch and the steering in the state of each role, and test ``currents_decks`` in ``tests/netlist.rs`` holds the decks to it. The switches cell with its 60 um ground switch draws 368 nA from a virtual ground at 0.6 V at ff_hot (``make switches``). The idle bridge cell and the comparator input are not drawn yet (``unbuilt:bench:currents``), and row ``detection`` at ff_hot waits under ``sensor:*``.
   * - 8
     - With one bridging-fault cell on one rail, testing the other half adds the bridge current to the injection. The mirror pulls the tested ground down and the bridge is missed.
     - breaks a row
     - One bridge cell sits on each rail with its own enable. The bridge of the tested half must flag and the bridge of the injecting half must not.
     - Not built yet. Tracked by ``unbuilt:cell:bridge`` and by row ``bridge_detection`` under ``sensor:*``.
   * - 9
     - Sizing every published state on one finger with Q3 as large as Q2 for the mismatch bound needs a box of about 4,800 um2, over the goal of 4,000 um2 for the core.
     - breaks a row
     - The sizer covers only the gains the vectors need, gives Q3 and Q4 fewer fingers, and reports gate area and an estimated box before layout. The sizer is not built yet, and the demonstrator still gives Q3 and Q4 as many fingers as Q1 and Q2.
     - Sign-off reports the pcma bounding box as the lvs figure ``pcma.area_um2``. The goal ``core_area_um2`` stays pending until the comparator exists (``unbuilt:cell:comparator``). ``dubiq size`` prints the gate area and a box of gate area over 0.6 against 3,300 um2 for the design it finds. It finds none yet on the demonstrator's currents (guide *Sizer*, ``unbuilt:tool:size``).
   * - 10
     - With 1 % systematic error and 1.5 % sigma, a fixed-seed run of 40 samples over ten states fails about one time in four. Any change of the netlist draws the samples anew.
     - breaks a row
     - Each used state is sized for a gain sigma of 1.2 % at most, so that a fresh draw of 40 samples passes with a chance of 95 % or more.
     - Row ``gain_error_mc`` keeps every one of its 40 samples. The sizer uses only states whose sigma is 1.2 % or less: test ``sigma_bound_and_input_range`` in ``tests/size.rs``, which refuses a state at 1.22 % and takes the next at under 1.2 %. The row runs on the sized pcma once the sizer writes one (``unbuilt:tool:size``).
   * - 11
     - The plan took 1.5 nA per um of off-state conduction at ff_hot, but the review measured about 50 nA per um at L = 1 um and 11 nA per um at L = 10 um. Unselected fingers and off switches therefore set the floor.
     - costs margin
     - The figures are corrected, and the floor is measured for every state and corner.
     - Not built yet. The mirror bench is tracked by ``unbuilt:bench:mirror``.
   * - 12
     - VREF at VDD/2 was not derived. At ss_cold the net current of a half can be negative at 0.54 V and positive at 0.3 V, and the comparator's input pair depends on VREF.
     - costs margin
     - VREF is 0.6 V in the demonstrator design file, chosen from a BIAS sweep of the largest-gain state at 5 uA. The comparator's input pair type is to follow it.
     - The BIAS sweep ``bash benches/vref_sweep.sh build`` (``benches/vref_sweep.sp``), whose table is in the PCMA guide, section Choice of VREF. The offset bench and the comparator are not built yet (``unbuilt:cell:comparator``).
   * - 13
     - The settle bench times only the defective case, but the defect-free case is about seven times slower because the injecting ground must rise about 0.25 V before the mirror conducts. Until then FAIL is high on a good half, and the bench takes that early rise in step 6 as valid.
     - breaks a row
     - The case holds for the plan. The settle bench is to run steps 4 and 6 for both tested halves, including the highest used gain, and to report the latest time after which FAIL stays correct.
     - Not built yet. Tracked by ``sensor:*`` and ``unbuilt:cell:sensor``, row ``settle``.
   * - 14
     - The fallback word of an untestable vector can raise a false flag. With a largest gain of 15 and 200 nA from the injecting half, the fallback state sinks 3 uA while the good tested half draws 4 uA at VREF.
     - breaks a row
     - The case holds. The fallback word must also meet the first window inequality at every corner, and the sizer provides such a state for every vector and half or stops with an error.
     - The sizer no longer stops on such a case. It gives it the usable state closest to safe and counts it as a predicted false flag (row 88): test ``fallback_word_takes_the_greatest_least_margin_in_both_orders`` in ``tests/size.rs``. The picker's fallback word is not built yet (``unbuilt:tool:pick``), row ``no_false_flag``.
   * - 15
     - Outside 200 nA to 5 uA the picker keeps no margin for mirror mismatch, because the mirror table has no mismatch samples. A state picked at 1.01 times the window edge sinks only 0.986 times that edge at -2 sigma.
     - costs margin
     - The case holds. The mirror table is also run with mismatch samples over the whole current range the picker uses, and the margin e is taken from their spread, never below 0.05.
     - Not built yet (``unbuilt:bench:mirror``).
   * - 16
     - The sizer can drop a vector by making it untestable, and the core rows then judge fewer states. For vectors that need gains 1, 3 and 6 with branches giving 1/3 to 3, the gain-6 vector becomes untestable and leaves the constraints.
     - breaks a row
     - The case holds. Testability is decided before sizing, from whether some finger ratio fits the window at every corner, and the sizer covers all such vectors or stops. Untestable vectors among all 256 count as missed defects.
     - The sizer no longer covers a fixed set of cases. It maximises the cases and corners detected within the budget and lists every missed case and corner with its reason, so a dropped case shows as a miss in the report and the words file: tests ``search_finds_the_best_design_of_an_enumeration`` and ``each_miss_reason_comes_from_one_case`` in ``tests/size.rs``. Untestable vectors among all 256 count as missed defects in the evaluation, which is not built yet (``unbuilt:bench:evaluate_all``).
   * - 17
     - The serial order of the activation word was undefined, and no row ties the picker's words to the scan load. Loaded in the opposite order, 110100 lands as 001011, which in the demonstrator is gain 3 instead of 1.
     - breaks a row
     - The case holds in part. The design file and ``dubiq states`` now define the word as SEL1 first, with SEL1 to SEL3 the input branches and SEL4 to SEL6 the output branches. The stage next to SCAN_IN holds the last bit shifted, and the scan bench must load the picker's words, asymmetric ones among them, and compare every branch enable.
     - The scan register is not built yet (``unbuilt:cell:isr``), row ``scan_load``.
   * - 18
     - At the hot corners the unselected branches leak about as much as the selected fingers conduct at 200 nA. Unselected Q3 fingers with their gates on INJCT feed BIAS through the off switch, and unselected Q4 fingers take injection current. State ``001100`` at 200 nA sinks 167 % too much at ff_hot, and ``100011`` 18 % too little. A narrower or longer switch moves the error between states but fails ss_cold at 5 uA or the hot corners.
     - breaks a row
     - None yet. The provisional finger runs a ten-finger input group at 20 nA per finger at 200 nA, where the selected gate voltage at ff_hot is a few tens of mV. The finger study and the sizer settle it with two finger ranges or fewer fingers per state.
     - Row ``gain_error`` at tt_hot, ss_hot and ff_hot, pending as ``core:spec:gain_error``. The study is ``unbuilt:study:finger``.
   * - 19
     - The common-centroid placement fills mirrored slot pairs row by row, largest branch first. A branch with an odd finger count shares one mirrored pair with another odd branch, so its centroid sits off by about half a pair, and branches are not interdigitated.
     - costs margin
     - None yet. Gradient error adds to the random error of the small branches.
     - Row ``gain_error_mc`` samples random mismatch only. No bench models a gradient yet.
   * - 20
     - The kit's latch-up rule LU.b needs every n+ active area within 20 um of a substrate tie. The guard ring is the block's only tie, so the short side of the block can be at most about 40 um, and the tiler picks a flat block of 116.6 um by 27.5 um.
     - costs margin
     - The tiler searches every array width and keeps the smallest box that meets LU.b. A squarer block would need ties inside the ring, which the plan of the first PCMA did not allow. The tiler puts tie rows inside the ring since row 73.
     - ``drc`` in ``signoff/core.toml``. The area figure ``pcma.area_um2`` is 3204 um2.
   * - 21
     - Finding 15 of the review of the changed plan. The finger range fixes the current density of a finger and the mismatch bound fixes its gate area, and no listed finger meets both. A 2 um by 5 um finger allows only two selected input fingers, 20 um2 of input gate, where the bound needs about 122 um2.
     - blocks the design
     - The finger study maps the range over width, length and the ratio of Q3 to Q2 together, with the branch circuit in place, and reports for every candidate which selected input counts a state from 200 nA to 5 uA may use and the largest input gate area that gives. No finger of the plain Wilson meets both. A 2 um by 10 um finger with the regulated drain of attempt 6 at ratio 1 does, with 4 to 11 selected inputs and up to 220 um2 within 5 %, and 4 to 8 inputs and 160 um2 within 3.5 %.
     - ``make finger-study`` (``benches/finger/study.sh``), columns ``inputs`` of its range table, with the figures in the PCMA guide, section Finger study. ``dubiq size`` takes the finger's range and mismatch constant and uses only states inside both: test ``sigma_bound_and_input_range`` in ``tests/size.rs``. It refuses a finger whose size differs from the design's: case ``finger_size`` of ``garbled_fingers_are_refused``. It sizes with the one finger whose per-finger table the study writes, so choosing among several fingers waits for their tables (``unbuilt:tool:size``).
   * - 22
     - Finding 17 of the review of the changed plan. Giving Q3 and Q4 fewer fingers than Q2 and Q1 saves area but raises INJCT, from 0.952 V to 1.030 V at ss_cold and 5 uA on two 2 um by 5 um fingers when both are halved, and halving Q3 alone costs -6.2 % of gain at ff_hot.
     - breaks a row
     - The ratio of Q3 to Q2 and of Q4 to Q1 is one design variable shared by every branch. The finger study measures every finger at ratios from 0.25 to 2 with INJCT held 0.1 V under VDD, so the range of each ratio includes its headroom.
     - ``make finger-study``, one candidate for each ratio, with the headroom at the upper edge in the range table. Row ``injct_headroom``, which the gain bench prints at every state and current and which misses on the demonstrator (``core:spec:injct_headroom``). The design reader refuses unequal ratios: test ``refusals_name_field_and_line`` in ``tests/design.rs`` with the cases ``ratio_input_past`` (11:10 against 2:2), ``ratio_input_greater``, ``ratio_input_smaller``, ``ratio_first_odd``, ``ratio_output_past`` and ``ratio_output_smaller``, and test ``equal_ratio_below_one_is_accepted`` for a design with every ratio at one half. The sizer gives every branch the finger's one ratio when it writes a design (``sized_design`` in ``src/size.rs``).
   * - 23
     - A range measured on one state can rest on cancellation. The floor of the mirror makes the error positive at ff_hot and low current, and the switches of unselected input branches make it negative. Candidate ``regulated_reverse_4x10_r0.25`` passes from 27.4 nA to 1.54 uA in state A/A alone, with 8 unselected fingers on either side, but with every branch selected it errs by +5.27 % at 115 nA, so its range over both states is 133 nA to 649 nA.
     - breaks a row
     - The finger bench sweeps two states, A/A with 8 unselected fingers on each side and AB/AB with none, and a point passes only when both states hold the limit at every corner.
     - ``every_state_must_pass`` in ``tests/finger.rs``, and every range of the finger study.
   * - 24
     - Unselected input branches cannot be reverse-biased. A switch next to INJCT or next to the common drain node can only be biased by that node, which sits at 26 mV to 76 mV at ff_hot from 10 nA to 31.6 nA per finger, and a pull-up to VDD there pushes 2 nA to 8.5 nA per finger into INJCT, more than the plain switch takes out.
     - costs margin
     - None found. The study keeps input branches only switched off, and one 1 um switch finger for each input branch halves the leakage at the cost of its drop at ss_cold.
     - ``benches/finger/leak.sh`` at the nine corners, and the low edge of state A/A in the finger study, both in the PCMA guide, section Finger study.
   * - 25
     - An unselected output finger of the first PCMA passes 4.7 nA to 9.5 nA into BIAS at ff_hot over INJCT from 0.1 V to 0.8 V, because Q3 stays on and the switch below it is off with its source at VSS. Pulling only the Q3 source to VDD makes Q3 conduct from VDD into BIAS once INJCT nears BIAS, -161 nA per finger at ff_hot and 0.8 V.
     - breaks a row
     - Steer the gates of an unselected Q3 to VSS and pull its source to VDD, so that BIAS reverse-biases it by 0.6 V whatever INJCT is. That leaves 2.8 pA per finger at ff_hot. The netlister and the tiler take it over with the next design step.
     - ``benches/finger/leak.sh`` and candidate ``reverse_gate_output_2x5_r1`` of the finger study. The drawn pcma does not have it yet (``core:spec:gain_error``).
   * - 26
     - The regulated variants print a drain offset of a few mV at the low edge at ff_hot, where Q1 and Q2 run at 30 mV to 50 mV of drain voltage, so a few mV are worth several percent. The study first read this as the amplifier's systematic offset. The review (row 29) shows that there Q4 has left saturation and the loop gain is under 1, so a lower-offset amplifier alone does not move the low end.
     - costs margin
     - None yet. The next attempts keep INJCT minus C above about 4 kT/q at ff_hot, or regulate only by raising C beside a Q4 diode, since Q1's drain always sits under Q2's in the plain Wilson.
     - Candidates ``regulated_*`` of the finger study, the low edges in ``designs/finger/ranges.csv``, and ``unbuilt:study:finger``.
   * - 27
     - ngspice writes its convergence notes to standard error. With both streams in one log they landed in the middle of printed sweep points and turned their numbers into text, and a line count alone passed such a log.
     - costs margin
     - The finger runner keeps standard error in a file of its own and scans both for errors, and ``dubiq finger`` refuses any field that is not a finite number, naming its line.
     - ``number_garbled`` and the other refusal cases in ``tests/finger.rs``.
   * - 28
     - The regulated loop of attempt 6 oscillates when INJCT is fed by an ideal source, as in the gain and finger benches. In state 4/4 a 10 % step starts a limit cycle at tt (sink 0.32 uA to 1.89 uA at 1 uA), at ss_cold and at ff_hot, and the phase margin at 5 uA is 16.9 degrees at tt, -21.7 at ss_cold and 28.6 at ff_hot. Every bench of the study was DC, so none of them showed it.
     - blocks the design
     - A MIM capacitor of 0.505 pF from the amplifier output to INJCT splits the poles. With it every 10 % step of ``benches/finger/step.sh`` settles to within 0.1 % at the nine corners, in both states, at 50 nA, 200 nA and 1 uA per finger. 0.1 pF still swung at ss_cold and 1 uA. The capacitor is open at DC, and the ranges of the rerun study are unchanged.
     - ``benches/finger/step.sh`` (``designs/finger/step.csv``), candidate ``regulated_gain_2x10_r1``.
   * - 29
     - At ff_hot and 200 nA in state 11/11, INJCT minus C is 29.9 mV, under 4 kT/q, so Q4 is out of saturation, the amplifier's loop gain is -3.7 dB, and C sits 4.57 mV under the gate line with +4.13 % of error. A 1 mV input offset moves C by only 0.68 mV, so the low end is lost loop gain and not the amplifier's offset.
     - costs margin
     - None yet. Keep INJCT minus C above about 4 kT/q at ff_hot, for example by a denser Q3 within the headroom at ss_cold, and state that the amplifier helps only while Q4 is saturated.
     - Not covered by a study run. The finger bench prints the Q1 drain, not C or the loop gain (``unbuilt:study:finger``).
   * - 30
     - States with a small output current err at ff_hot because the gate line leaks. At 200 nA, state 4/1 errs by +14.60 % and state 11/4 by +8.47 %, and at tt_hot by +3.36 % and +3.42 %. In state 4/1 the selected output diode feeds 7.32 nA into the gate line, about 1.26 nA for each selected input pull-down and 1.61 nA for each unselected branch's transmission gate. The study bench has only gain-1 states on two plus two branches.
     - breaks a row
     - None yet. The finger range must also hold a least output current per state, the gate-line leakage must fall, or the sizer must drop such states.
     - Not covered yet. A finger bench with three plus three branches and states 4/1 and 11/4 is needed (``unbuilt:study:finger``).
   * - 31
     - The amplifier's own mismatch is harmless at tt but not at ff_hot. Its offset sigma is 0.96 mV to 1.11 mV at tt, worth 0.02 % to 0.07 % of gain there, while at ff_hot state 11/11 at 200 nA moves by about 1 % per mV, and +1 mV already gives 5.14 %. Row ``gain_error_mc`` samples only tt, so it cannot see this.
     - breaks a row
     - None yet. The mismatch budget must add the amplifier's offset sigma times the drain sensitivity at ff_hot. The kit has a ``mos_ff_mismatch`` section for such a run.
     - Not covered yet. No mismatch run at ff_hot exists in the project.
   * - 32
     - With four selected input fingers of 2 um by 10 um (80 um2 a side), 40 samples at tt and 200 nA give a gain sigma of 1.315 % in state 4/4 and 1.320 % in state 4/12, over the 1.2 % that the budget allows for each state. State 11/11 gives 1.052 %.
     - breaks a row
     - The sizer takes the selected input count from both the finger range and the mismatch bound, with c from ``designs/finger/mismatch.csv``. Scaled from these samples that is at least 5 fingers a side.
     - ``designs/finger/mismatch.csv`` (c of the chosen finger), and the sizer's bound, not built yet (``unbuilt:tool:size``).
   * - 33
     - The drain amplifier has 220 um2 of gate, about 370 um2 of box at 60 % fill, more than the 250 um2 of margin in the area budget, and with fingers of 20 um2 and at least four of them each unit of gain costs about 160 um2 of Q2 and Q3 gate.
     - breaks a row
     - The tiler draws the amplifier's 23 devices in the rows of the switches, each pMOS as four 2 um by 4 um fingers so that the rows keep their height, and the MIM capacitor on Metal5 and TopMetal1 over the array, where it costs no box. The sizer's area report must still count the amplifier's gate.
     - Goal ``core_area_um2`` (pcma of the demonstrator 8001 um2 in ``signoff run signoff/core.toml``) and the sizer's area report (``unbuilt:tool:size``).
   * - 34
     - Leakage that remains at ff_hot and 200 nA: the Q3 gate steering takes about 1.0 nA per output branch out of INJCT, unselected input switches take 1.07 nA to 1.70 nA out of C, and with BIAS at 50 mV, where a passing half sits, the unselected Q3s of state 4/1 push 44 nA into BIAS. An unselected Q3 is reverse-biased only while BIAS is near VREF.
     - costs margin
     - These paths count in the floor and the mirror table, and the guide says that the reverse bias of an unselected Q3 holds near VREF.
     - ``benches/finger/leak.sh`` for the currents at BIAS = VREF, and the mirror bench, not built yet (``unbuilt:bench:mirror``).
   * - 35
     - Settling in the six-step evaluation. From zero to 200 nA, state 12/12 at ff_hot stays outside a 1 % band until 30.2 us, and the reviewer's own sensor model settled FAIL within 9.1 us at tt, 1.8 us at ss_cold and 5.6 us at ff_hot. In the study's step runs with the 0.505 pF capacitor and trapezoidal integration, a start from zero injection left up to 1.57 % of swing 15 us to 20 us later (ss_cold, AB/AB, 1 uA per finger), and after the injection stopped the sink swung by up to 197 nA around zero (ss_room, AB/AB), with the amplifier's tail off.
     - costs margin
     - FAIL is read only after a stated delay, and the settle bench uses the slowest used state and the real capacitance on the virtual grounds. The swing after a start from zero was an artefact of trapezoidal integration (row 45). With Gear every start from zero is flat.
     - ``designs/finger/step.csv`` for the start from zero, and row ``settle`` under ``sensor:*``.
   * - 36
     - Changing the word under injection, from 4 to 12 input fingers at 200 nA, swings the sink from -344 nA to 1111 nA at ss_cold before it settles within 1 % 3 us later.
     - costs margin
     - None needed while the word changes only with T_ENB high. The plan must state that the scan register is loaded only then.
     - Row ``scan_load`` under ``sensor:*`` (``unbuilt:cell:isr``).
   * - 37
     - The pMOS pair of the amplifier needs room at ss_cold and 1.08 V. In state 4/4 at 5 uA, VDD minus the tail node is 114 mV and the tail runs at 0.94 of its current, and Q1's drain sits 42 mV under Q2's because the input series switch lies outside the loop.
     - costs margin
     - The headroom row binds first there (111.5 mV at 6 uA). VDD minus the tail node becomes a second headroom figure of the gain bench.
     - Row ``injct_headroom`` (``core:spec:injct_headroom``). The gain bench does not print VDD minus the tail node yet.
   * - 38
     - Drawing the amplifier's pMOS, the tiler put one pSD over a whole NWell island, so a tap between two runs of pMOS became p+ and was no tie, and the farthest pMOS lay more than 20 um from a tie (rule LU.a). The pMOS pSD also came within 0.27 um of the guard ring's pSD (rule pSD.b, 0.31 um).
     - blocks the design
     - The tiler draws pSD over each run of pMOS, so every tap stays n+, puts a tap amid every four amplifier fingers, and keeps the ring one pSD space from the pSD of every pMOS row.
     - Check ``drc`` of ``signoff run signoff/core.toml`` on the demonstrator.
   * - 39
     - The study's Q3 steering and Q3 pull-up are 0.15 um wide, which the tiler cannot contact, because it contacts every source and drain and one contact needs 0.3 um of Activ.
     - costs margin
     - The demonstrator draws them 0.3 um wide. At ff, 125 C the off transmission-gate nMOS then leaks 1.65 nA at 0.9 V against 1.85 nA at 0.15 um, and the pull-up 0.11 nA against 0.06 nA, both below the 4.47 nA of a 0.3 um pull-up at 0.13 um (``benches/run_corner.sh benches/steering_leak.sp /dev/null build/runs/steering_leak ff 125 1.32``).
     - Rows ``gain_error`` and ``gain_error_mc`` on the extracted demonstrator, which hold from -3.03 % to +4.83 % at the seven corners other than ss_cold and ss_hot.
   * - 40
     - The 2 um by 10 um finger raises the output's knee. Swept at 5 uA in state ``100011``, 2.5 uA a finger and beyond the finger's range, the demonstrator sinks 0.886 of its current at ss_cold and 0.970 at ss_room at BIAS = 0.6 V, where the first PCMA sank 0.998 and 0.997.
     - costs margin
     - VREF stays 0.6 V, because at the finger's upper end of 1.33 uA per finger the knee at ss_cold lies between 0.45 V and 0.5 V and 0.6 V gives 1.007 (``bash benches/vref_sweep.sh build 2.66u``). The sizer keeps every used state inside the finger's range, which also bounds the current of each Q2 finger.
     - PCMA guide, section Choice of VREF, and row ``gain_error`` at ss_cold.
   * - 41
     - Mismatch at ff_hot. With ``mos_ff_mismatch`` at 125 C and seeds 1 to 40, 24 of 1200 gain values of the demonstrator fall outside 5 %, from -5.87 % to +9.58 %. State ``001100`` at 200 nA misses in 18 of 40 samples (mean +4.78 %, sigma 1.93 %), and states ``100001`` and ``100011`` at 200 nA each miss in 2. The same seeds at tt stay within -3.12 % to +3.28 %. At ff_hot and 200 nA the amplifier's offset moves the gain by 0.85 % to 0.87 % per mV in the ten-input states, against 0.06 % per mV at tt. Row ``gain_error_mc`` runs its samples at tt only, so it cannot see this.
     - breaks a row
     - None in this step. The sizer keeps every used state's current per finger clear of the finger's low edge at ff_hot, and the mismatch budget takes the amplifier's offset times the drain sensitivity there (row 31). Restoring the loop gain at low current (row 42) is the lasting fix.
     - Not covered by a run of the project. A gain run at ff_hot with ``mos_ff_mismatch`` is needed beside row ``gain_error_mc``, tracked with ``unbuilt:study:finger``.
   * - 42
     - The common Q4 and the amplifier's load leave saturation at ff_hot. In the ten-input states at 200 nA, Q4 has 31 mV to 33 mV of drain-source voltage against 144 mV of saturation voltage, and 1.0 mV to 1.3 mV at 50 nA. REGULATE sits at 89 mV to 91 mV, under the load's 149 mV. At tt_hot Q4 has 68 mV against 143 mV. The plan has Q4 at Q3's density, but the common Q4 of 15 fingers runs at k / 15 of it, 0.13 to 0.66 in the used states.
     - costs margin
     - None in this step. Row 29 names the remedy: keep INJCT minus COMMON above about 4 kT/q at ff_hot, for example by switching Q4 fingers with their input branch or by a denser Q3 within the headroom at ss_cold, and keep REGULATE above the load's saturation voltage.
     - Not covered yet. A probe bench that prints the saturation margins of Q4, the tail, the pair and the load at every corner (``unbuilt:study:finger``).
   * - 43
     - States that the demonstrator does not use. At ff_hot and 200 nA, 10 of its 39 unused states fall outside 5 %, all with 12 to 15 selected input fingers, the worst ``111100`` at +12.76 %. At ss_cold and ss_hot at 5 uA every state with two input fingers misses, down to -11.51 %.
     - costs margin
     - The sizer and the picker use only states whose current per finger lies inside the finger's range, as the plan's range constraint asks.
     - The sizer's range constraint (``unbuilt:tool:size``). The gain bench covers the used states only.
   * - 44
     - The loops are weakly damped. With an ideal source at INJCT, the sink's response to the injection peaks 6.9 times above its low-frequency value near 3 MHz (state ``001100``, 5 uA, ss_cold), and up to 7.9 times over 20 mismatch samples. A 10 % step rings with peaks of 151 %, 63 %, 25 % and 10 % of the step, 0.33 us apart, and every run still settles within 1 % in 2.2 us. 0.7 pF on INJCT lowers the peak to 3.9 times and 2 pF to 2.0 times, and one half of the circuit under test brings 0.7 pF to 2.0 pF.
     - costs margin
     - None in this step. A nulling resistor in series with the Miller capacitor, or a larger capacitor, is the next attempt, measured by the study's step bench.
     - ``benches/finger/step.sh`` for settling. A limit on peaking or overshoot at the nine corners is not built yet (``unbuilt:study:finger``).
   * - 45
     - With ngspice's default trapezoidal integration the sink swings by about 1 % 80 us to 100 us after a start from zero, alternating at the 20 ns step limit, and by about 43 nA around zero after the injection stops. With Gear integration the same deck is flat. Row 35 reported such a swing from the study's step bench.
     - costs margin
     - The study's step bench integrates with Gear (``.option method=gear`` in ``benches/finger/step.sp``), and its rerun is in ``designs/finger/step.csv``.
     - ``bash benches/finger/step.sh build``.
   * - 46
     - At ss_cold the tested halves with inputs 0000 or 1000 draw 2.3 pA and 3.0 pA at 0 V and -6.1 pA and -5.8 pA at VREF, so the defect-free half plus its defect draws less than nothing at VREF and no state can flag the defect. That makes 32 of the 256 pairs of half combinations untestable at ss_cold, where the sensor's limits ask for no missed detection.
     - blocks the design
     - None here. The plan counts an untestable vector as a missed defect at its corner (row 13), so the sensor row misses at ss_cold unless the circuit under test or its defect changes there. The currents bench now confirms it with the switches in place. At ss_cold, 0000 alone draws 2.9 pA at 0 V, so its defect adds 1.3 pA at VREF, while as tested half with its switches it draws -8.4 pA there. 1000 gives 3.7 pA, 1.7 pA and -8.1 pA. The half with its defect still draws less than nothing at VREF, so these two tested halves, 64 of the 512 pairs of a vector and a tested half, cannot be caught. Seven of the 16 combinations draw nothing or less at VREF there.
     - The committed currents ``designs/currents/demonstrator.csv`` (``make currents``) and the evaluation on all 256 vectors (``unbuilt:bench:evaluate_all``).
   * - 47
     - At tt a real half of the circuit under test on INJCT sits at 0.04 V to 0.31 V and injects only 0.9 nA to 30 nA, where the used states err by -4 % to -15 %. The floor at tt, 0.49 nA to 3.2 nA, is up to two thirds of the 4.8 nA window of the smallest tested half. With the ten demonstrator states, 51 of 256 pairs have no valid state.
     - costs margin
     - The mirror table runs from zero injection up, at every corner, and the picker takes the sink below 200 nA from it with an error of at least 5 % (rows 4 and 16).
     - The mirror bench (``unbuilt:bench:mirror``) and the picker (``unbuilt:tool:pick``).
   * - 48
     - With real halves of the circuit under test, 54 um ground switches and T_ENB falling, BIAS crosses VREF 74.3 us after T_ENB at tt with the defect (tested half 0100), 33.4 us for tested half 1100, 1.49 ms at ss_cold and 0.34 us at ff_hot. The settle row is judged with a 200 nA background only.
     - costs margin
     - The settle bench runs with the halves of the circuit under test at tt and ss_cold as well as with 200 nA, and the evaluation waits as long as the slowest corner needs.
     - Row ``settle`` under ``sensor:*``.
   * - 49
     - The design reader refuses a branch whose Q4 to Q1 ratio differs from the first branch's, but in the drawn circuit every Q4 finger is part of one common Q4, so the per-branch Q4 count sets no density. A ratio of one half is impossible with a branch of 3 Q1 fingers, which blocks an area lever of the plan.
     - costs margin
     - None in this step, which holds the ratio rule of finding 17 (row 22). The sizer step may replace the per-branch Q4 count by one total count with a saturation check of the common Q4 (row 42).
     - Test ``refusals_name_field_and_line`` in ``tests/design.rs`` for the present rule.
   * - 50
     - Q1's drain is not regulated. The amplifier makes COMMON equal GATE, but the one 1 um by 0.13 um input switch carries the whole branch current, so Q1's drain sits 14.8 mV under Q2's at tt and 5 uA on two input fingers, and 58 mV under at ss_cold and 5 uA on three. The guide claimed equal drains at every corner and current.
     - costs margin
     - The PCMA guide, section Circuit, now states the drop. It costs less than 1.3 % of gain because Q1 is long. Sensing each branch's drain, or one switch finger per Q1 finger, is the next attempt.
     - Rows ``gain_error`` at the nine corners, which hold at the corners where INJCT stays under VDD.
   * - 51
     - The currents bench recorded 0 V to 0.75 V in 0.15 V steps, but INJCT reaches 0.85 V at tt and 0.95 V at ss_cold, and linear interpolation over the steep fall of the smallest half at tt doubles a predicted sink (review of the changed plan, finding 16).
     - breaks a row
     - Each half is swept from 0 V to the corner's VDD in 20 mV steps as one ``.dc``. The reader refuses a sweep that misses either end or steps over 25 mV, and stops instead of extrapolating.
     - Test ``currents_decks`` in ``tests/netlist.rs`` for the sweeps, the cases ``sweep_gap``, ``sweep_start`` and ``sweep_end`` of ``refusals_name_the_line`` and test ``curve_does_not_extrapolate`` in ``tests/currents.rs``. The mirror bench's range and the picker's case at the largest ff_hot half wait for ``unbuilt:bench:mirror`` and ``unbuilt:tool:pick``.
   * - 52
     - The off ground switch, 60 um for the 20 mV row, draws 1.6 nA at tt and 368 nA at ff_hot out of the virtual ground at 0.6 V. With gate current into inputs held at 0 V, two to seven of the 16 combinations of a half draw nothing or less at VREF as injecting half, depending on the corner, so their vectors have no injection there.
     - costs margin
     - None in the switches. Half the width would drop about 21 mV at tt and miss the row, and the kit's shortest gate gives the most conductance for its leakage. The figures are facts for the sizer, which solves the injection at the half's real input voltage, below VREF at small currents.
     - The committed currents and the guide *Circuit under test and switches*, section Currents at VREF. The sizer and the picker count such vectors as untestable (``unbuilt:tool:size``, ``unbuilt:tool:pick``).
   * - 53
     - A plain ``.op`` of the pcma with no branch selected at ss_cold ends on a wrong point after gmin stepping. It reports 489 pA from BIAS and 881 pA of gate current in an unrelated device with fixed terminals, where a ``.dc`` of BIAS gives -0.69 pA and 0.35 pA. A sensor bench made of ``.op`` runs can read such a point as a figure.
     - costs margin
     - The BIAS load bench reads its figures from a short ``.dc`` of BIAS and repeats the pcma's current after a sweep from 0 V. The evaluation bench of the sensor must look for gmin and source stepping notes in its log and repeat such a point from a sweep.
     - ``make bias-load``. The evaluation bench is not built yet (``sensor:*``).
   * - 54
     - The far side of the tested half's off steering gate is INJCT, whose voltage depends on the state and the injection. The first bench held it at VDD, which no signed-off mirror reaches (row 56).
     - costs margin
     - The bench now holds it at VDD less the specification's 0.1 V of INJCT headroom. That still reads the tested current as large as INJCT can make it, the safe side for a false flag.
     - Test ``currents_decks`` in ``tests/netlist.rs`` and test ``bench_current_matches_gates_simulated_alone`` in ``tests/currents_simulation.rs``.
   * - 55
     - A vector whose injecting half draws nothing or less at its input voltage gets no sink from any state but the mirror's floor. The injecting curves of 0000, 0100 and 1000 cross zero at 0.10 V to 0.28 V at tt. With a stand-in Wilson of gain 15 (the reviewer's, not the pcma), injecting 0000 and tested 1100 settle at INJCT 0.076 V with 0.72 nA injected and 12.2 nA sunk at tt, while the tested half gives 13.5 nA, so BIAS sits at 0.657 V and a defect-free vector flags. At ff_hot the same pair needs a gain of about 94. Such a pair is a false flag, not an untestable case as the guide first said.
     - blocks the design
     - Open. The guide first blamed an injecting half that draws nothing. The sizer's own per-finger table shows the cause at ff_cold is the mirror's low sink, 2 % to 5 % of its injection from about 100 pA to 240 pA per input finger, because gate tunnelling fills the Q2 node without passing Q3 (PCMA guide, section Finger study, and the issue on the mirror's low end). The sizer no longer stops on such a case. It gives it the state closest to safe as its word and counts it as a predicted false flag (row 88).
     - ``make size`` (``designs/size/demonstrator.txt``) lists every predicted false flag by name. Tracked by row ``no_false_flag`` under ``sensor:*`` and by the issue on the mirror's low end. The evaluation must include a vector whose injecting half is 0000 at tt and ff_hot.
   * - 56
     - The tested-role decks held INJCT at VDD, which row ``injct_headroom`` forbids. At ff_hot and VREF the switches then feed -244 nA into the tested half against -357 nA with INJCT at 1.22 V and -368 nA at or below 1.0 V, so the table read the tested current 124 nA high. A defect at ff_hot on tested 0011 with a 1.89 uA sink and a 667 kOhm defect resistor was detected with INJCT at 1.32 V and missed at 1.22 V and 0.8 V.
     - breaks a row
     - The tested role now holds INJCT at VDD less 0.1 V (row 54). The rest, about 11 nA at ff_hot between 1.22 V and 1.0 V, reads the tested current high, the safe side for a false flag, and stays a margin of the detection side.
     - Test ``currents_decks`` in ``tests/netlist.rs``, the committed currents (``make currents``) and row ``detection`` at ff_hot under ``sensor:*``.
   * - 57
     - The defect's size was read from the tested role at 0 V, which holds the off steering's current from INJCT as well as the half's. At ff_hot for 0000 that was 3.149 uA against 2.872 uA for the half alone, and at ss_cold 16.3 pA against 2.94 pA, so the window's upper edge was up to 26 % high.
     - breaks a row
     - The bench adds the role ``alone``, the half without its switches, whose current at 0 V is the background that sizes the defect. The reader refuses a file without it.
     - Test ``currents_decks`` in ``tests/netlist.rs`` and the completeness cases of ``refusals_name_the_line`` in ``tests/currents.rs``.
   * - 58
     - The diode between each half's isolated p-well and its isolation is in neither the netlist nor the bench. With the kit's ``isolbox`` and an assumed geometry of four row pairs of 123 um by 7.56 um per half, it feeds 2.88 pA into the virtual ground at 0.6 V at ss_cold, 3.6 pA at tt and 72 pA at ff_hot, and adds 2.44 pF. At ss_cold that is more than the smallest tested half.
     - costs margin
     - Open until the CUT's layout gives the diode's size. The netlister must then add one ``isolbox`` for each row pair with the drawn dimensions, and the currents bench must run again.
     - Tracked by ``unbuilt:cell:cut`` and ``unbuilt:bench:currents``.
   * - 59
     - The currents table has no crossing corner, although no false flag must hold at every corner. At fs, 27 C, tested 1101 over injecting 1111 gives a ratio 1.53 times the largest of the nine corners.
     - costs margin
     - ``make currents-crossings`` runs the bench at ff, 125 C, 1.08 V and at sf and fs at 27 C, and the guide gives its table. The sizer and the picker judge the nine corners of the specification.
     - ``make currents-crossings``, guide *Circuit under test and switches*, section Currents at the crossings.
   * - 60
     - The stand-in comparator input of the BIAS load bench was a pMOS with its source at 1.05 V, which leaves no tail at ss_cold, while VREF = 0.6 V needs an nMOS pair. A 2 um by 2 um nMOS draws gate current out of BIAS instead of feeding it, and the net load is larger than the guide gave.
     - costs margin
     - The bench now uses an nMOS with its source at 0.15 V and prints the signed sum of the pcma's current and the gate current.
     - ``make bias-load``.
   * - 61
     - The switches bench's leakage copy held the other virtual ground at 0 V, so two off steering gates added to the reading that the guide called the ground switch's.
     - no effect
     - The copy now holds both virtual grounds at 0.6 V, so no steering gate has a voltage across it. The currents bench always simulated the whole cell.
     - ``make switches``.
   * - 62
     - The cost table times ``.op`` only. A 150 us transient of one 512-gate half with its switches took about 45 s in the reviewer's run.
     - costs margin
     - The guide says that only ``.op`` is timed. The evaluation is a series of ``.op``, and the settle transient is timed when the sensor is built.
     - ``make cut-cost`` and the sensor's CI stage.
   * - 63
     - When T_ENB rises, the ground switch turns on 59 ps before the steering turns off, and INJCT drops from 0.90 V to 0.84 V. Back in test mode INJCT starts at 0.26 V after sharing charge with VGND_L.
     - no effect
     - None. The rows use ``.op``, and the settle bench starts from the switched state.
     - Row ``settle`` under ``sensor:*``.
   * - 64
     - Finding 13 of the review of the changed plan. The rule that a state is valid only when valid at every corner makes a vector untestable everywhere when its smallest corner's defect lies under the floor, although it is testable at tt.
     - breaks a row
     - The sizer holds no false flag at every corner and judges detection at each corner on its own, and each case's target is the most corners that one state detects. On the demonstrator's currents 108 cases are detected at tt and 174 at ss_cold by a state safe everywhere, and 126 of 512 at no corner.
     - Test ``window_of_one_vector_for_both_halves`` in ``tests/size.rs`` works both inequalities at two corners with a state just past each edge. ``make size`` prints the count of each corner. The picker's case testable at tt and untestable at ss_cold waits for ``unbuilt:tool:pick``.
   * - 65
     - No design of three input and three output branches within 120 Q1 and Q2 fingers, 40 in a branch, gives every case the most corners that one ideal state detects. The best, Q1 of 4, 5 and 6 and Q2 of 11, 12 and 29, reaches 416 of the 496 cases that some state keeps safe (``make size``).
     - blocks the design
     - Open after three attempts, each a run of ``dubiq size`` on the committed currents outside the repository's make targets. At 200 fingers in all the best is still 416, so size does not help. Tolerance 0 widens the windows and reaches 426 of 498 (inputs 4, 5, 6, outputs 11, 14, 28). Four input and four output branches within 60 fingers reach 428 of 496 (inputs 1, 1, 3, 6, outputs 1, 11, 16, 18). Every attempt first leaves short tested half 0001 against injecting half 0000, whose injection is small. The windows need gains from about 0.02 to 50 at nine corners at once, while the branches give few states, and the usable ones need 4 to 11 selected inputs. The next steps are a least sink (row 55) and a target of fewer corners than the ideal, both changes of the plan.
     - Runs of ``dubiq size`` before rows 66 to 69 changed the model. ``make size`` and ``designs/size/demonstrator.txt`` now stop before the search (row 66). Tracked by ``unbuilt:tool:size``.
   * - 66
     - The targets took up to 1,000 output fingers, while a design within the search's limits has at most 115. With that cap 60 cases had no safe state and 170 were untestable, so no design could succeed, and the search tried 61 million designs and named a short case instead of the cause.
     - blocks the design
     - The sizer computes the targets again with the outputs that the limits allow and stops before the search, naming the first case that only a larger mirror covers and the outputs it needs. On the demonstrator's currents 70 cases need more than 46 outputs, the first 961 over 5 inputs.
     - Replaced by the coverage objective (rows 87 and 88). A state with k inputs in a design of N fingers has at most N - k outputs, and the search scores every design within the fingers that the box allows. ``make size``.
   * - 67
     - Below 200 nA the sink was the A/A sink per output finger times o, although the table's AB/AB state sinks less per finger, 0.53 times at ff_cold and 1 pA. The reviewer found a state of the best design that the sizer took as safe at ff_cold, 371 pA against 242 pA needed, which sinks 214 pA with the AB/AB figure.
     - breaks a row
     - The sizer now bounds the sink between the AB/AB and the A/A figures, judges no false flag with the least and detection with the greatest. The demonstrator's pcma at ff_cold and 850 pA in state 001100 still sinks 20.7 pA, over the greatest bound of 18.7 pA, because its 30 unselected output fingers leak more than the study's 8. The unselected leakage belongs in the model for each design, from the mirror bench of the sized pcma.
     - Test ``least_sink_judges_false_flags_and_greatest_judges_detection`` in ``tests/size.rs``, test ``predicted_sink_below_the_gain_range_holds_the_pcma_at_tt`` and the listed miss ``predicted_sink_below_the_gain_range_holds_the_pcma_at_ff_cold`` in ``tests/size_simulation.rs``, and ``unbuilt:bench:mirror``.
   * - 68
     - The windows ignored the comparator offset that the specification allows. At ss_cold the tested half 0001 rises from 2.33 pA at 0.60 V to 3.40 pA at 0.59 V, and at ff_cold 0100 from 209 pA to 273 pA, more than the margin of t = 0.1 and e = 0.05. Four cases of the best design flagged with the comparator 10 mV low.
     - breaks a row
     - The sizer judges no false flag with the tested current at VREF less 10 mV and detection with the tested half and its defect at VREF plus 10 mV, the specification's offset limit.
     - Test ``cases_swap_the_halves_of_a_vector`` in ``tests/size.rs`` reads the defective half 10 mV above VREF. ``make size``.
   * - 69
     - The search had no area limit. Its best design had 134 fingers with Q3 and Q4, a box of 4,467 um2 against the 3,300 um2 budget, and the failure message gave no area.
     - blocks the area goal
     - The default limit of Q1 and Q2 fingers is what the budget holds at a gate share of 0.6 with Q3 and Q4, 49 for this finger, and ``--most-fingers`` overrides it. The sizer prints the gate area of the limit.
     - Replaced by row 87. The sizer now accepts a design only on the tiler's drawn box. ``make size``.
   * - 70
     - Four selected inputs were reported usable, but c at 50 nA per finger gives a sigma of 1.214 % or more with any output count. The usable counts are 5 to 11, and 5 inputs need 36 outputs.
     - costs area
     - The sizer prints the fewest outputs for each input count of the range, and the guide gives them.
     - Test ``sigma_bound_and_input_range`` in ``tests/size.rs`` and ``make size``.
   * - 71
     - The mismatch constant comes from samples at tt and 27 C only. The reviewer's 100 samples of a 4:4 pair at 18.2 nA per finger gave a sigma of 2.02 % at 27 C and 2.58 % at -40 C, so a state sized to 1.2 % sits near 1.53 % at -40 C.
     - costs margin
     - The finger study now samples tt, ss_cold and ff_hot, and the sigma bound takes the largest c of the three at 200 nA / k. At 18.2 nA per finger ss_cold gives about 243 %2 um2 against 151 %2 um2 at tt, which is why no usable design fits the budget (row 90).
     - ``make finger-study`` (``designs/finger/mismatch.csv``), ``make size``, and row ``gain_error_mc`` once a sized pcma exists.
   * - 72
     - Almost every verdict rests on the model below 200 nA, which no row checks. Every solved injection lies below 200 nA at tt, tt_cold, ss_room and ff_cold and below 1 nA at ss_cold, while the only comparison with a simulation was one point at tt, and the 5 % error is taken from the specification there.
     - costs margin
     - A second comparison at ff_cold is now a listed miss (row 67). The mirror bench must give the sink and its spread at the injections that decide verdicts, and e below 200 nA must come from its samples.
     - ``tests/size_simulation.rs`` and ``unbuilt:bench:mirror``.
   * - 73
     - The guard ring was the only substrate tie, so every device had to lie within the 20 um latch-up reach of it (SG13G2 Layout Rules, section 7.2.2, rule LU.b). The tiler kept only boxes no taller than about 41 um, and the demonstrator became one strip of 245.1 um by 32.6 um, 8,001 um2 with 2,000 um2 of gate, a share of 25.0 %.
     - blocks the area goal
     - The tiler puts a p+ tie row across the ring between two rows wherever an n+ row would lie further than the reach from the ring and every other tie, and drops every tie that the rows can do without. It tries every array width and keeps the least box. Each row gets the height of its own tracks. The demonstrator is now 143.7 um by 37.7 um, 5,414 um2, a share of 36.9 %, with no tie row needed.
     - Tests in ``tests/floorplan.rs``, ``dubiq floorplan designs/demonstrator.toml``, and ``signoff run signoff/core.toml``, whose DRC runs LU.b.
   * - 74
     - The tiler refused designs that the sizer may write. Of 36 splits of 10 input and 11 output fingers into three and three branches, tried outside the repository with the tiler of the previous commit, 32 stopped with "no height on the INJCT bus beside the Miller capacitor's bottom plate", among them 4, 4, 4 and 4, 4, 4 and 3, 3, 4 and 3, 4, 4, because the capacitor sat at the middle of the box whether or not its buses reached there.
     - blocks the design
     - The capacitor moves up or down from the middle until both plates overlap their buses at a height clear of the buses' Via2. A Miller capacitor that the MIM rules refuse is refused before any width is tried.
     - Tests ``every_design_of_the_sweep_is_drawn_and_matches_its_floorplan`` and ``a_design_too_large_to_draw_is_refused_with_its_reason`` in ``tests/floorplan.rs``.
   * - 75
     - Odd branches sat far from the centre of their array. In the demonstrator the centroid of Q1 of SEL2 (3 fingers) lay 19.97 um, 1.8 finger pitches, and Q2 of SEL4 11.98 um from the centre, and in the design of 1, 4, 5 and 2, 4, 5 fingers the single Q1 finger of SEL1 lay 16.34 um off.
     - costs margin
     - The odd finger of the smallest odd branch takes the centre slot, the others share the mirrored pairs nearest the centre, the amplifier's replica last, and a width whose branches do not all lie within one finger pitch of the centre in both axes loses to one whose branches do. The demonstrator's farthest branch, Q2 of SEL4, now lies 0.72 um off in y, 0.25 of a row pitch.
     - Tests ``every_branch_centroid_lies_within_one_finger_pitch`` in ``tests/floorplan.rs`` and the common-centroid tests in ``src/tile/centroid.rs``.
   * - 76
     - Once each row of switches had a frame of its own, a finger kind that two such rows hold was drawn once, in the frame of the first, and placed in the second. In a design of 3, 5, 7 and 9, 11, 13 fingers DRC found contacts on gates over Activ and LVS found VDD and VSS shorted.
     - breaks a row
     - A kind that rows of several frames hold gets a copy for each frame, named with the first row of that frame, such as ``pcma_sw_b6_f3``. Rows of equal frames share one structure.
     - Test ``every_design_of_the_sweep_is_drawn_and_matches_its_floorplan`` counts the fingers of every kind in the written GDS. DRC and LVS of the 13 designs of that test, run outside the repository and not kept, pass.
   * - 77
     - Two rows of switches with NWell islands came 0.62 um closer than rule NW.b allows, and their pSD closer than rule pSD.b. In a design of 5, 5, 5 and 5, 5, 5 fingers LVS found COMMON shorted to VDD.
     - breaks a row
     - The row step keeps the NWell space (rule NW.b, now in ``rules/sg13g2.toml``) and the pSD space between two rows with wells.
     - The same DRC and LVS runs as row 76.
   * - 78
     - The plan's target of a 45 % gate share is not reached by the demonstrator, 36.9 %, or by the design of 1, 4, 5 and 2, 4, 5 fingers, 26.6 %. Each row carries a track for every branch that it holds, because the branches are interdigitated, so a row of 2 um fingers is 2.73 um to 3.40 um high, each row has a dummy at both ends, and the rows of switches and the amplifier take 18 % of the demonstrator's box. The second design first drew 3,557 um2 against the pcma's 3,300 um2 budget, because its row of switches carried 11 tracks, 9 of them for nets that ran to a bus channel right of the rows.
     - blocks the area goal
     - The nets of the output array have their buses at their devices and cross the VSS plates over BIAS on Metal4 bridges, so the second design draws 3,159 um2, inside the budget, and the demonstrator 5,414 um2. The rest of the target is open. The guide *Programmable current-mirror amplifier*, section Layout, gives the breakdown and the levers that are left.
     - ``dubiq floorplan`` and ``core:goals:core_area_um2`` in ``signoff/pending``.
   * - 79
     - Buses of the output array on neighbouring slots put their bridge Via3 0.22 um apart, the least space, and LVS found them shorted, INJCT to the Q3 gates of SEL4 in a design of 4, 4, 4 and 4, 4, 4 fingers. Magic closes the Via3 layer as it reads it, so the two cuts become one contact. KLayout's DRC passes the same layout.
     - breaks a row
     - Two buses that both cross BIAS plates keep an empty slot between them, so that their Via3 lie 0.63 um apart.
     - DRC and LVS of the 13 designs of ``every_design_of_the_sweep_is_drawn_and_matches_its_floorplan`` and of 47 more, run outside the repository and not kept.
   * - 80
     - The first pass of the tie rows left out rows of pMOS alone, so a tie could land more than twice the reach above the last one. In a design of 26, 38, 36 and 7, 40, 20 fingers the ring's bottom and the first tie row lay 42.5 um apart, and DRC found 12 fingers of the output array beyond the 20 um reach of rule LU.b.
     - breaks a row
     - The first pass counts every row, and the tiler refuses a placement in which a row with nMOS lies beyond the reach once ties are dropped.
     - Test ``every_nmos_finger_lies_within_the_latch_up_reach_of_a_tie`` in ``tests/floorplan.rs``, which reads the ring and the tie rows from the written GDS and fails on the first pass as it was.
   * - 81
     - The tiler does not always find the least box. Inputs 3, 7, 7 and outputs 1, 3, 4 draw 3,698.6 um2, while one Q2 finger more, outputs 2, 3, 4, draws 3,190.1 um2 on the same grid of 9 columns. The odd fingers of six branches meet near the middle of the Q1 and Q2 array, whose rows then hold up to six branches and are 3.36 um and 4.22 um high instead of 2.73 um and 2.99 um. Of 7,056 designs of 1 to 7 fingers a branch, 3,496 have a neighbour with one finger more and a smaller box, and 243 of them are over the 3,300 um2 budget while that neighbour fits.
     - costs margin
     - Open. Placing the shared pairs of odd fingers in one row first was tried on 8,232 designs and drew a mean box of 3,338.6 um2 against 3,327.9 um2 (a run outside the repository, not kept). The fill needs to weigh the tracks of each row.
     - The listed miss ``one_more_finger_never_gives_a_smaller_box`` in ``tests/floorplan.rs``.
   * - 82
     - The best gate share within the pcma's 3,300 um2 budget is 33.6 %, over the same 7,056 designs, and the least box with a share of 45 % or more among 600 random designs is 9,178 um2. The guide said that neither of its two designs reaches the target, not that no design within the budget does.
     - costs margin
     - The guide says it now. The target stays open with row 78.
     - ``dubiq floorplan``.
   * - 83
     - Sign-off extracts no wiring resistance, and the resistance moves the gain. With Magic's resistance extraction the demonstrator's state ``100001`` moves by -0.50 points at 1 uA and -1.22 points at 5 uA at tt, and by -0.93 points at 5 uA at ff_hot. The VSS resistance alone gives -0.19 and -0.50 points at tt. All VSS current returns through the 0.3 um Metal1 ring, each Q1 and Q2 row lands its VSS on the ring by one Via1 at its left end, and the VSS pin is 1.2 um by 0.3 um. The design of 1, 4, 5 and 2, 4, 5 fingers moves by at most -0.14 points within the finger's range.
     - costs margin
     - Partly fixed. Every row above the output array now lands its VSS on both sides of the ring. With the reviewer's resistance extraction, run outside the repository on the new layout and not kept, the shift of state ``100001`` at 5 uA falls from -1.22 to -0.92 points at tt and from -0.93 to -0.71 points at ff_hot, and at 1 uA from -0.50 to -0.35 points at tt. Open are a Metal2 strap on the ring where no other Metal2 crosses it, more Via1 at each landing, the other nets, and signing the gain rows off on an extraction with resistance once its run time is known.
     - Not covered by a row yet. The closing note of this work names it.
   * - 84
     - The outer rows of an array hold some branches and not others, and no dummy row lies above or below an array. All 20 fingers of Q2 of SEL6 of the demonstrator lie in the two outer Q1 and Q2 rows, while Q1 of SEL1 and SEL2 have none there, and in the design of 1, 4, 5 and 2, 4, 5 fingers all of Q1 of SEL2 and none of Q2 of SEL5, both of state ``010010``, lie in outer rows. A tie row can split an array, with a gap of 3.64 um in a design of 40, 40, 40 and 1, 1, 1 fingers.
     - costs margin
     - Open. A dummy row at the top and bottom of each array would add four rows, about a third of the demonstrator's box, and balancing the outer rows and second moments between the branches of each used state needs a fill that weighs them. Whether the outer rows need either is not measured, and the gain rows over corners and 40 samples judge the layout as drawn.
     - Rows ``gain_error`` and ``gain_error_mc`` of ``signoff/core.toml``.
   * - 85
     - The Metal2 tracks over the gates cover the branches unequally, measured on the layout before the VSS landings of row 83, 40 % of the gate of Q1 of SEL1 against 21.6 % of Q2 of SEL4 in the demonstrator, and the VSS plates over BIAS cover 31 % of the Q3 gates against 17.5 % of the Q4 gates on average.
     - costs margin
     - Open. The effect on gain is not measured. Equal cover needs dummy metal or tracks that run over every finger alike.
     - Not covered by a row yet. The closing note of this work names it.
   * - 86
     - The centroid check measures each branch against the middle of its array's outer rows, which with rows of unequal height differs from the mean of the slots (7.94 um against 8.17 um in the demonstrator's Q3 and Q4 array), and it lets a Q1 branch and a Q2 branch of one state lie up to two pitches apart. Over 600 random designs such pairs reach 11.5 um, only for branches of one finger.
     - costs margin
     - Open. A check of the distance between the Q1 and Q2 branches of every used state would judge what the gain depends on.
     - Test ``every_branch_centroid_lies_within_one_finger_pitch`` in ``tests/floorplan.rs`` holds the present check.
   * - 87
     - Finding 18 of the review of the changed plan. The sizer accepted a design when a lower bound of its box fitted 3,300 um2, so the maximiser took the largest admitted design, whose drawn box was over budget. A tie-break on Q1 and Q2 fingers alone preferred a design with more Q1 to Q4 fingers.
     - breaks a row
     - The sizer accepts a design only on the box that the tiler's floorplan draws for it. Two lower bounds only prune, and a test holds them under the drawn box. Ties go to the least box, then the fewest Q1 to Q4 fingers, then the first in a fixed order. When nothing fits, the sizer names the least box that it drew.
     - Tests in ``tests/size.rs`` of a design just past the budget, of the tie-break in both orders and of the stop that names the least box, the bound test in ``tests/size_search.rs``, and ``make size``, which names 4,833 um2.
   * - 88
     - Finding 19 of the review of the changed plan. A case with no safe state was left without a word, so it would run only the first steps of the evaluation and never reach the no-false-flag row, and a smaller mirror would skip more cases.
     - breaks a row
     - Every case gets a word at every test temperature. Where no usable state is safe it takes the state whose least sink over what no false flag needs is greatest, and it counts as a predicted false flag. The sizer first minimises predicted false flags, then maximises coverage.
     - Tests in ``tests/size.rs`` of the fallback word in both orders and of fewer predicted false flags beating more coverage, and ``make size``, which lists every predicted false flag. The evaluate bench with the case 1100 over 0000 is not built yet (``unbuilt:bench:evaluate_all``).
   * - 89
     - Finding 22 of the review of the changed plan. The twin gates that cure the cold tunnelling raise the ff_hot low end from 17.8 nA to 31.6 nA per finger, which in the reviewer's model cuts coverage from 1,984 to 508 of 4,608 cases and corners.
     - costs margin
     - A mirror change is kept only when the sizer's coverage on the committed currents rises with the change's own measured tables. The sizer prints the coverage of each corner for both policies and the ceiling of every usable state within the same fingers, so a change can be judged by one run of ``make size``.
     - ``make size`` before and after each mirror change, from the committed currents. No mirror change was made in this work.
   * - 90
     - With the largest c of the three sampled corners, the sigma bound needs 37 outputs for 11 inputs and 48 for 10, and 4 to 8 inputs have no usable state. The least usable design, inputs 1, 2, 8 and outputs 1, 6, 30, draws 4,833 um2, 1,533 um2 over the budget, and would detect 316 of 4,608 cases and corners with a word per temperature.
     - blocks the design
     - Open. The sizer stops by its rule and names the least box, and ``signoff/core.toml`` keeps judging the demonstrator. Less mismatch per unit of area at the cold corner, a finger whose range allows more inputs, or a denser array are the levers, each to be judged by the sizer's coverage.
     - ``make size`` (``designs/size/demonstrator.txt``). Tracked by ``unbuilt:tool:size``.
   * - 91
     - A run that stops left the design and words file of an earlier run in place, and ``make commit-size`` copies them whenever they exist, so a stale design could be committed beside a report that says nothing was written.
     - breaks a row
     - The sizer removes its design and words file before it reads its inputs.
     - Test ``sized_design_fits_its_box_and_uses_only_its_words`` in ``tests/size_run.rs``, whose second run stops and leaves neither file.
   * - 92
     - The sizer judges no false flag at the corners of a test temperature only, while the plan asks for the edges of a band 5 C either side as well, and nothing reports that they are missing.
     - costs margin
     - Fixed with row 98. The design file gives each test temperature a band, the currents file, the per-finger table and the mismatch constants hold its edges, and the sizer judges no false flag there and reports its coverage with and without them.
     - The tests of row 98.
   * - 93
     - The lower bound of a total, taken with every output branch at one finger, exceeded the own bound of some designs of that total, 2,468.8 um2 against 2,441.3 um2 for inputs 1, 1, 1 and outputs 1, 1, 19 at 24 fingers, because Q1 and Q2 fingers are drawn differently. No design was wrongly pruned, since those designs draw 3,171.8 um2 or more.
     - costs margin
     - The bound of a total is now the lesser bound of the two designs with every finger but one a branch in the first input or the first output branch.
     - Tests ``tiler_bounds_hold_under_the_drawn_box`` and ``tiler_bounds_hold_on_a_sample_up_to_the_budget`` in ``tests/size_search.rs``.
   * - 94
     - The guide gave c at tt and 18.2 nA per finger as 148 %2 um2, the figure at 20 nA, and the committed report's last line was older than the code.
     - cosmetic
     - The guide gives 151 %2 um2 at tt and 243 %2 um2 at ss_cold, and the report was made again by ``make size``.
     - ``designs/size/demonstrator.txt``.
   * - 95
     - A mismatch file with two sampled corners at one temperature was read, and the first in the file gave c, neither the corner the guide names nor the largest.
     - costs margin
     - The sizer refuses a second sampled corner at one temperature, naming both.
     - Test ``second_sampled_corner_of_one_temperature_is_refused`` in ``tests/size_run.rs``.
   * - 96
     - The reason "ratio" was also given when another state safe at every corner of the word detects at the corner but the chosen word detects at more corners elsewhere, and "sink" ignored the error e, so it was given when only the 5 % error failed.
     - cosmetic
     - "ratio" now says that no state safe at every corner of the word detects here as well as where the word detects, which holds in both cases. "sink" is judged with the state's error e, and it covers a sink too low or too high.
     - Test ``each_miss_reason_comes_from_one_case`` in ``tests/size.rs``.
   * - 97
     - The report named ``--most-fingers`` as the limit whenever the option was given, also when the tiler's bound stopped the search first.
     - cosmetic
     - The report and the stop name the limit that set the fingers.
     - Test ``sized_design_fits_its_box_and_uses_only_its_words`` in ``tests/size_run.rs`` checks the stop that ``--most-fingers`` sets.
   * - 98
     - A word chosen at the edge of its window at exactly -40, 27 or 125 C has no margin for a die a few degrees off. The ratio of a tested half's current to its injection moves by a median 1.9 % and up to 7.4 % per degree between -40 and 27 C at tt, and a 27 C word would false flag at 125 C for most cases (finding 21 of the review of the changed plan).
     - breaks a row
     - Each test temperature has a band, 5 C either side unless the design file names another in a ``[[band]]`` table. The design derives two band edges of each corner, 18 for the demonstrator, and ``make currents`` and the finger study run there. The sizer keeps a word only when it is safe at every corner and band edge of its temperature, judges detection at the corners alone, and prints coverage and predicted false flags with and without the band edges. On the least usable design the bands cost 20 of 316 detected cases and corners and add 14 predicted false flags (``make size``, guide *Sizer*, section Result on the demonstrator). The datasheet that names the bands and the mid-band evaluation come with the sensor.
     - Tests ``bands_just_apart_and_by_default_are_accepted`` and the band cases of ``refusals_name_field_and_line`` in ``tests/design.rs`` (bands that touch, a negative or infinite half-width, a band of no corner, a second band of one temperature, an edge named like a corner). Test ``missing_band_edge_is_refused_with_the_band_line`` in ``tests/currents.rs``. Test ``band_edge_current_matches_a_second_simulation`` in ``tests/currents_simulation.rs``, 1.0230e-8 A at tt_lower in both and 65 % away at tt_upper. Tests ``case_safe_at_the_centre_and_unsafe_at_a_band_edge_is_unsafe``, ``fallback_word_takes_the_least_margin_over_the_band_in_both_orders``, ``finger_holds_the_band_edges_of_its_design`` and ``coverage_at_tt_matches_an_independent_count`` in ``tests/size.rs``. The band-edge tests of ``tests/finger.rs``. The mid-band evaluation is tracked by ``unbuilt:bench:evaluate_all``.
   * - 99
     - With the band-edge samples in the mismatch file, the sigma bound took the largest c of every sampled temperature, so the larger c at ss_cold_lower (-45 C) set which states are usable. A run of ``dubiq size`` before this was fixed, on the tables of the finger study run at the band edges that are now committed, asked for 44 outputs with 11 inputs instead of 37, made 9 inputs unusable, and named a least box of 5,551 um2 instead of 4,833 um2.
     - costs margin
     - The bound keeps the Monte Carlo gain row, which is judged at the nine corners, so it takes c from the sampled corners alone. The band-edge constants give the error e below 200 nA at the band edges.
     - Test ``finger_holds_the_band_edges_of_its_design`` in ``tests/size.rs``, whose band edge tt_upper has c of 12 against 10 at tt.
   * - 100
     - Inside 200 nA to 5 uA the sizer takes the gain error e as the specification's 0.05 at a band edge too. Judged over the 18 band edges, the chosen finger keeps 5 % from 20.5 nA per finger, not from the 17.8 nA of the nine corners, so states of 10 and 11 selected inputs run outside it at 200 nA at ff_hot_upper, where state AB/AB sinks 5.92 % too much at 17.8 nA (PCMA guide, section Band edges).
     - costs margin
     - None. The error there is positive, so the mirror sinks more than the sizer's least sink, which is the side that keeps no false flag, and detection is not judged at a band edge. The range that decides usable states stays judged at the nine corners.
     - The band-edge table of the PCMA guide, section Band edges, from the finger study run.
   * - 101
     - The design file's VREF remark, kept from its first version, put state ``100011`` 0.5 % low at ss_cold, 5 uA and 0.55 V.
     - cosmetic
     - The remark gives the guide's basis.
     - PCMA guide, section Choice of VREF.
