Circuit under test and switches
===============================

The circuit under test (``cut``) is the logic whose quiescent current the sensor
judges. It has two halves on their own virtual grounds, VGND_L and VGND_R. The
mode and steering switches (``switches``) tie both virtual grounds to VSS in normal
mode, and in test mode connect one half to the mirror's input INJCT and the other
to its output BIAS. dubiq writes both cells as schematics from the design file. Their
layout comes with the sensor.

Circuit under test
------------------

Each half holds ``nand_gates`` sg13g2_nand2_1 and ``nor_gates`` sg13g2_nor2_1 from the
kit's standard cells. The cells are instantiated from the kit, never copied, so a
deck that includes ``build/cut/cut.spice`` loads ``sg13g2_stdcell.spice`` first, which
the kit's ``.spiceinit`` finds. Every gate of a half has the half's virtual ground as
its VSS pin, which in the kit's cells is also the nMOS body. All NAND gates of a half
share the inputs A and B, and all NOR gates C and D, so the eight inputs give 256
vectors. The gate outputs are not loaded.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VGND_L, VGND_R
     - virtual ground of the left and the right half
   * - A_L, B_L, C_L, D_L
     - NAND pair and NOR pair of the left half
   * - A_R, B_R, C_R, D_R
     - NAND pair and NOR pair of the right half
   * - VDD
     - supply, also the pMOS body

A half's input combination is written ABCD, A first. The combination ``1100`` puts
both NAND inputs high and both NOR inputs low.

The demonstrator has 256 NAND and 256 NOR gates in each half. The section Cost of an
operating point gives the reason.

Switches
--------

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VGND_L, VGND_R
     - virtual grounds of the two halves
   * - INJCT, BIAS
     - input and output of the pcma
   * - T_ENB
     - low selects test mode
   * - TSEL
     - high tests the right half
   * - VDD, VSS
     - supply and true ground

.. list-table::
   :header-rows: 1

   * - T_ENB
     - TSEL
     - VGND_L
     - VGND_R
   * - high
     - any
     - VSS through its ground switch
     - VSS through its ground switch
   * - low
     - high
     - INJCT, the injecting half
     - BIAS, the tested half
   * - low
     - low
     - BIAS, the tested half
     - INJCT, the injecting half

T_ENB drives the gates of both ground switches directly. A decoder of one inverter,
two NOR gates and two inverters makes RIGHT_TESTED and LEFT_TESTED, and their
complements, from T_ENB and TSEL. Each of the four steering switches is a
transmission gate. In normal mode all four are off.

You set the sizes in the ``[switches]`` table of the design file.

.. list-table::
   :header-rows: 1

   * - Field
     - Demonstrator
     - Meaning
   * - ``ground_width``, ``ground_length``, ``ground_fingers``
     - 5 um, 0.13 um, 12
     - one ground switch finger and the fingers of each half, 60 um in all
   * - ``steering_nmos_width``, ``steering_pmos_width``, ``steering_length``
     - 4 um, 8 um, 0.13 um
     - the two devices of each steering transmission gate
   * - ``logic_nmos_width``, ``logic_pmos_width``, ``logic_length``
     - 0.5 um, 1 um, 0.13 um
     - devices of the decoder

The ground switch is sized for the specification's 20 mV at 1 mA per half. Twelve
5 um fingers drop 10.4 mV at tt, 12.1 mV at ss_cold and 11.6 mV at ff_hot, which leaves
7.9 mV or more for the rails and contacts at the three corners where the sensor is
judged. The largest drop of the nine corners is 15.7 mV at ss_hot. The gate is the
kit's shortest, which gives the most conductance for the width. The cost of the width is leakage in test mode, when the
switch is off. At VGND = 0.6 V it draws 1.8 nA at tt and 414 nA at ff_hot from the
tested half, and the currents bench below includes it.

The steering carries the injection and the mirror's sink. BIAS sits at VREF = 0.6 V,
where at ss, -40 C and 1.08 V an nMOS with its gate at VDD has 0.48 V of gate drive
and its threshold raised by the body effect. A bare 4 um nMOS there has 262 kOhm. The
transmission gate has 8.5 kOhm, because its pMOS still conducts. At ss_cold a half
leaks at most 30 pA at VREF, so the drop stays below 1 uV. At ff_hot the gate has
366 Ohm at 0.6 V, 3 mV at the largest half's 8.2 uA.

The figures come from ``make switches``, which runs ``benches/switches.sp`` on
``build/switches/switches.spice`` at the nine corners and the crossings. Resistances are
measured with 1 mV across a conducting gate at the given node voltage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ground drop at 1 mA (mV)
     - Ground leakage at 0.6 V (nA)
     - Steering at 0.05 V (Ohm)
     - Steering at 0.6 V (Ohm)
     - Steering at 1.0 V (Ohm)
     - Bare nMOS at 0.6 V (Ohm)
   * - tt
     - 10.4
     - 1.81
     - 169
     - 1,066
     - 348
     - 1,930
   * - tt_cold
     - 9.4
     - 0.039
     - 155
     - 1,526
     - 327
     - 2,730
   * - tt_hot
     - 12.7
     - 105
     - 205
     - 744
     - 366
     - 1,390
   * - ss_cold
     - 12.1
     - 0.0028
     - 207
     - 8,506
     - 377
     - 262,000
   * - ss_room
     - 13.1
     - 0.104
     - 220
     - 4,227
     - 403
     - 55,700
   * - ss_hot
     - 15.7
     - 12.8
     - 259
     - 2,051
     - 424
     - 12,400
   * - ff_cold
     - 8.4
     - 0.33
     - 133
     - 457
     - 273
     - 595
   * - ff_room
     - 9.5
     - 10.9
     - 149
     - 401
     - 289
     - 543
   * - ff_hot
     - 11.6
     - 414
     - 182
     - 366
     - 301
     - 538
   * - ff, 125 C, 1.08 V
     - 14.3
     - 415
     - 230
     - 687
     - 277
     - 2,470
   * - sf, 27 C, 1.2 V
     - 10.6
     - 0.47
     - 173
     - 1,051
     - 311
     - 2,590
   * - fs, 27 C, 1.2 V
     - 10.4
     - 4.49
     - 168
     - 1,031
     - 383
     - 1,460

The last four rows are the crossings. ss, -40 C at 1.08 V is the ss_cold row. The same
run repeats two figures in a second simulation. One 5 um ground finger at a twelfth
of 1 mA drops exactly as much as the twelve fingers at 1 mA, and a bare transmission
gate of the steering sizes has the cell's resistance at every corner and voltage. A
missing finger or a swapped gate polarity would show as a factor of two or more.

Background currents
-------------------

The sizer and the picker need each half's current in test mode, which dubiq calls its
background current. A half's current depends only on its own four inputs, so the
currents bench runs the 16 combinations of each half, not the 256 vectors. A vector's
currents are those of its left and its right combination.

The current of a half is measured in each of its two roles, because the switches on
its virtual ground differ.

.. list-table::
   :header-rows: 1

   * - Role
     - Conducting steering
     - Off steering and its far side
   * - tested
     - to BIAS
     - to INJCT, held at VDD
   * - injecting
     - to INJCT
     - to BIAS, held at VREF

The tested half's far side is INJCT, whose voltage depends on the state and the
injection. The bench holds it at VDD, the bound that leaks the most into the tested
half. The injecting half's far side is BIAS, which sits at VREF when the comparator
decides. The off ground switch hangs on the virtual ground in both roles. The idle
bridging-fault cell and the comparator input are not drawn yet, so the bench leaves
them out (``unbuilt:bench:currents``).

Running the bench
~~~~~~~~~~~~~~~~~

``make currents`` writes the views, then runs the 36 decks that ``dubiq netlist`` wrote
into ``build/benches/currents/``, one for each half, role and corner. Each deck sweeps
the half's virtual ground from 0 V to the corner's VDD in 20 mV steps, as one ``.dc``
for each of the 16 combinations, with ``.option klu``. The runs share the cores with
one ngspice thread each, each in its own folder under ``build/currents/runs/``, and
print a line as each deck ends. The script collects the sweeps into
``build/currents/currents.csv`` and reads it back with ``dubiq currents``. The run that
made the committed file took about 10 minutes on 8 cores, about 100 s for each deck. ``make commit-currents`` copies
the file to ``designs/currents/demonstrator.csv``.

The currents file starts with a comment line that names the command that wrote it,
then one row for each half, role, combination, corner and voltage.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - ``half``
     - ``left`` or ``right``
   * - ``role``
     - ``tested`` or ``injecting``
   * - ``combination``
     - the half's inputs ABCD, such as ``0101``
   * - ``corner``
     - a corner of the design file
   * - ``vgnd_v``
     - virtual-ground voltage in V
   * - ``current_a``
     - signed current in A, positive into the virtual ground from the half

The committed file has 35,136 rows. The demonstrator's halves are one schematic, so
the left and the right half give the same currents.

Reading the currents
~~~~~~~~~~~~~~~~~~~~

``dubiq currents CURRENTS DESIGN`` reads a currents file against the corners of a
design and prints a table at VREF. It writes no file. The reader accepts negative
currents. It stops with the line number, and dubiq writes nothing, on a missing or
repeated column, a number that does not parse or is not finite, a corner that the
design file does not name, a duplicate row, a sweep that does not run from 0 V to the
corner's VDD or has a step over 25 mV, and a combination that one half or both lack.
dubiq interpolates linearly between the two neighbouring voltages and stops with an
error for a voltage outside the sweep instead of extrapolating.

Currents at VREF
~~~~~~~~~~~~~~~~

The table gives the least and the greatest current of either half at VREF = 0.6 V over
the 16 combinations, from ``target/release/dubiq currents designs/currents/demonstrator.csv designs/demonstrator.toml``.
Left and right are equal. The ratio is the tested half's current over the injecting
half's current of the same vector, over the 512 pairs of a vector and a tested half in
which both are above zero. The injecting half is read at VREF too, as a stand-in for
its input voltage until the sizer solves the fixed point. Of the 512 pairs, the column
"no injection" counts those whose injecting half draws nothing or less at VREF, and
"no background" those with injection whose tested half draws nothing or less.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tested at VREF (A)
     - Least above zero (A)
     - Injecting at VREF (A)
     - Ratio
     - No injection
     - No background
   * - tt
     - -1.37e-9 to 2.09e-8
     - 1.62e-9
     - -1.67e-9 to 2.06e-8
     - 0.079 to 15.9
     - 96
     - 78
   * - tt_cold
     - -6.31e-11 to 6.01e-10
     - 1.38e-10
     - -6.79e-11 to 5.97e-10
     - 0.23 to 4.5
     - 192
     - 120
   * - tt_hot
     - -7.15e-8 to 1.39e-6
     - 1.32e-7
     - -9.31e-8 to 1.36e-6
     - 0.097 to 12.5
     - 96
     - 78
   * - ss_cold
     - -5.54e-11 to 2.99e-11
     - 2.44e-12
     - -5.55e-11 to 2.98e-11
     - 0.082 to 12.9
     - 224
     - 126
   * - ss_room
     - -8.99e-11 to 1.08e-9
     - 8.64e-11
     - -1.07e-10 to 1.07e-9
     - 0.081 to 15.6
     - 96
     - 78
   * - ss_hot
     - -8.47e-9 to 2.14e-7
     - 2.81e-8
     - -1.11e-8 to 2.12e-7
     - 0.13 to 8.4
     - 96
     - 78
   * - ff_cold
     - -2.91e-10 to 1.09e-8
     - 3.05e-10
     - -3.89e-10 to 1.08e-8
     - 0.028 to 52.5
     - 64
     - 56
   * - ff_room
     - -6.78e-9 to 2.40e-7
     - 2.45e-8
     - -9.98e-9 to 2.37e-7
     - 0.10 to 11.3
     - 96
     - 78
   * - ff_hot
     - -2.44e-7 to 8.17e-6
     - 8.54e-7
     - -3.68e-7 to 8.04e-6
     - 0.11 to 11.2
     - 96
     - 78

These are facts for the sizer, not misses. The windows will need gains from about
0.03 to about 50, while the published states span 0.25 to 15. In the injecting role,
two (ff_cold) to seven (ss_cold) of the 16 combinations of a half draw nothing or less
at VREF. The off ground
switch draws 1.8 nA at tt and 414 nA at ff_hot out of the virtual ground, and gate
current flows out into inputs held at 0 V, so these halves push nothing into the
mirror at VREF. Such a vector and half is untestable when its injection is not above
zero, and a tested half that draws nothing at VREF is caught only if its defect
raises the node by itself. At small currents the injecting half sits below VREF,
where its curve is larger, so fewer of them may lack injection once the sizer solves
the fixed point.

What BIAS draws
~~~~~~~~~~~~~~~

Besides the tested half, the comparator's gate and the junctions on BIAS load the
tested ground (architecture, section Risks). The comparator is not drawn yet.
``make bias-load`` puts a 2 um by 2 um pMOS, the size that the
comparator's offset needs with margin, with its gate on BIAS at VREF, and reads what
the pcma draws from BIAS with no branch selected. The pcma sinks 0.69 pA at ss_cold,
6.3 pA at tt and 107 pA at ff_hot, and the gate gives 0.35 pA, 2.1 pA and 13.6 pA back
into BIAS. Read together, BIAS is loaded by about 1 pA at ss_cold, 8 pA at tt and
120 pA at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - pcma, no branch selected (pA)
     - Comparator gate (pA)
     - Least tested current above zero (pA)
   * - tt
     - -6.34
     - 2.08
     - 1,620
   * - tt_cold
     - -3.02
     - 1.18
     - 138
   * - tt_hot
     - -43.2
     - 4.00
     - 132,000
   * - ss_cold
     - -0.69
     - 0.35
     - 2.44
   * - ss_room
     - -1.49
     - 0.61
     - 86.4
   * - ss_hot
     - -28.5
     - 1.14
     - 28,100
   * - ff_cold
     - -13.0
     - 3.67
     - 305
   * - ff_room
     - -27.4
     - 6.80
     - 24,500
   * - ff_hot
     - -107
     - 13.6
     - 854,000

Only at ss_cold does the smallest positive half, 2.4 pA at VREF, come near the
1 pA that BIAS draws there. At every other corner the least positive half is at least
ten times the load on BIAS. The halves at or below zero draw less than BIAS takes at
every corner. The same run gives the gate current of the input again as two 1 um
fingers, within 3.5 %, and the pcma's current again after a sweep of BIAS from 0 V,
within 0.05 %. A plain ``.op`` of the idle pcma at ss_cold ends on a wrong point after
gmin stepping, 489 pA, so the bench reads both figures from a short ``.dc`` of BIAS.

Checks of the currents
~~~~~~~~~~~~~~~~~~~~~~

The test ``bench_current_matches_gates_simulated_alone`` in
``tests/currents_simulation.rs`` simulates one sg13g2_nand2_1 and one sg13g2_nor2_1
alone with their VSS at VREF, and the switches cell alone in the state of the role. At
tt and combination ``1100``, 256 times the NAND's 57.8 pA, 256 times the NOR's
-0.13 pA and the switches' -1.31 nA give 13.46 nA for the left half as tested half, and
the committed file gives 13.46 nA. For the right half as injecting half, with -1.62 nA
from the switches, both give 13.16 nA. The test holds them to 1 %, so a factor of two,
a wrong role or a half without its inputs fails.

Cost of an operating point
--------------------------

``make cut-cost`` times one ``.op`` of one half with its switches in test mode at tt,
with ``.option klu`` and one ngspice thread, for several gate counts, half NAND and half
NOR. It times a deck with one ``.op`` and one with six, and the difference over five
gives each further ``.op`` of the same run. ``make commit-cut-cost`` copies the table
to ``designs/currents/cost.csv``. The figures below are from that run on 8 cores with
nothing else running.

.. list-table::
   :header-rows: 1

   * - Gates per half
     - Devices
     - First ``.op`` (s)
     - Each further ``.op`` (s)
     - Peak memory (MB)
   * - 64
     - 302
     - 0.72
     - 0.03
     - 39
   * - 256
     - 1,070
     - 2.14
     - 0.20
     - 105
   * - 512
     - 2,094
     - 3.95
     - 0.51
     - 193
   * - 1,024
     - 4,142
     - 8.57
     - 1.13
     - 370
   * - 4,096
     - 16,430
     - 31.82
     - 7.46
     - 1,421

The sensor stage of CI has 30 minutes on 2 cores for DRC, LVS, extraction, the
evaluation of 16 vectors at three corners and its faults (architecture, section CI
time budget). The evaluation runs both halves in one deck, so one of its operating
points costs about as much as one half of twice the gates. Each vector takes seven
operating points for each tested half, 224 at each corner and 672 for the three
corners, and the picker fault runs the evaluation a second time. With 512 gates per
half the sensor holds about 1,024 gates, about 1.1 s for each further ``.op``, and the
two evaluations take about 25 minutes of one core, about 13 minutes on 2 cores. With
1,024 gates per half the sensor holds 2,048 gates, about 2.9 s for each ``.op`` when the
growth between 1,024 and 4,096 gates is followed, and the evaluations alone would take
about 32 minutes on 2 cores, over the stage's budget before DRC, LVS and extraction. The demonstrator therefore has 256 NAND and 256 NOR gates
in each half, 512 in all.
