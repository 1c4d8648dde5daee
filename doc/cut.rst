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
kit's shortest, which gives the most conductance for the width. The cost of the width
is leakage in test mode, when the switch is off. At VGND = 0.6 V the cell draws 1.6 nA at tt and 368 nA at ff_hot from
the virtual ground, nearly all of it through the ground switch, and the currents bench
below includes it.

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
     - Leakage from VGND at 0.6 V (nA)
     - Steering at 0.05 V (Ohm)
     - Steering at 0.6 V (Ohm)
     - Steering at 1.0 V (Ohm)
     - Bare nMOS at 0.6 V (Ohm)
   * - tt
     - 10.4
     - 1.62
     - 169
     - 1,066
     - 348
     - 1,926
   * - tt_cold
     - 9.4
     - 0.0354
     - 155
     - 1,526
     - 327
     - 2,730
   * - tt_hot
     - 12.7
     - 93.1
     - 205
     - 744
     - 366
     - 1,393
   * - ss_cold
     - 12.1
     - 0.0027
     - 207
     - 8,506
     - 377
     - 262,000
   * - ss_room
     - 13.1
     - 0.0933
     - 220
     - 4,227
     - 403
     - 55,719
   * - ss_hot
     - 15.7
     - 11.2
     - 259
     - 2,051
     - 424
     - 12,383
   * - ff_cold
     - 8.4
     - 0.296
     - 133
     - 457
     - 273
     - 595
   * - ff_room
     - 9.5
     - 9.76
     - 149
     - 401
     - 289
     - 543
   * - ff_hot
     - 11.6
     - 368
     - 182
     - 366
     - 301
     - 538
   * - ff, 125 C, 1.08 V
     - 14.3
     - 369
     - 230
     - 687
     - 277
     - 2,472
   * - sf, 27 C, 1.2 V
     - 10.6
     - 0.42
     - 173
     - 1,051
     - 311
     - 2,587
   * - fs, 27 C, 1.2 V
     - 10.4
     - 4
     - 168
     - 1,031
     - 383
     - 1,455

The last three rows are crossings, and ss, -40 C at 1.08 V is the ss_cold row. The
leakage is what the cell draws from one virtual ground in test mode with both virtual
grounds at 0.6 V, so that no steering gate has a voltage across it. The same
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

The current of a half is measured in each of its two test-mode roles, because the
switches on its virtual ground differ, and once alone.

.. list-table::
   :header-rows: 1

   * - Role
     - Conducting steering
     - Off steering and its far side
     - Use
   * - tested
     - to BIAS
     - to INJCT, held at VDD - 0.1 V
     - the tested current at VREF
   * - injecting
     - to INJCT
     - to BIAS, held at VREF
     - the injection at the mirror's input voltage
   * - alone
     - none
     - none
     - the background at 0 V, which sizes the defect

The tested half's far side is INJCT, whose voltage depends on the state and the
injection. Near VDD the off steering feeds current from INJCT into the tested half, so
the bench holds INJCT at VDD less the specification's 0.1 V of INJCT headroom, the
highest that a signed-off mirror reaches. That reads the tested current as large as
it can be, which is the safe side for a false flag. A reviewer's run outside the
repository, not kept, put INJCT at 1.22 V and at 1.0 V and below at ff_hot, with the
tested virtual ground at VREF. The switches fed -357 nA into the tested half at 1.22 V
and -368 nA at 1.0 V and below, so there the tested current is about 11 nA smaller
than the bench reads (design review, row 56). The injecting half's far
side is BIAS, which sits at VREF when the comparator decides. The off ground switch
hangs on the virtual ground in both test-mode roles.

A half alone has no switches. Its current at 0 V is what the half draws in normal
mode, its background current, and the defect that the sensor must catch draws as much
at 0 V. In the tested role the off steering adds to it. For combination 0000 in the
committed file, the half alone draws 2.872 uA at 0 V at ff_hot and 2.94 pA at ss_cold,
and the tested half 2.969 uA and 16.0 pA.

Three loads on the virtual ground are not in the bench yet. The idle bridging-fault
cell and the comparator input are not drawn. The CUT's layout adds a diode between each
half's isolated p-well and its isolation. A reviewer's run outside the repository, not
kept, modelled it with the kit's ``isolbox`` and an assumed size of four row pairs of
123 um by 7.56 um per half, and it fed 2.88 pA into the virtual ground at 0.6 V at
ss_cold (design review, row 58). Its size must come from the drawn rows. All three
loads are tracked by ``unbuilt:bench:currents``.

Running the bench
~~~~~~~~~~~~~~~~~

``make currents`` writes the views, then runs the 162 decks that ``dubiq netlist`` wrote
into ``build/benches/currents/``, one for each half, role and corner or band edge. The
band edges are the corners' processes and supplies at 5 C below and above each corner
temperature, such as ``tt_lower`` at 22 C, because every word must hold over the band
of its test temperature (guide *Sizer*, section Words and coverage). Each deck sweeps
the half's virtual ground from 0 V to the corner's VDD in 20 mV steps, as one ``.dc``
for each of the 16 combinations, with ``.option klu``. The runs share the cores with
one ngspice thread each, each in its own folder under ``build/currents/runs/``, and
print a line as each deck ends. The script collects the sweeps into
``build/currents/currents.csv`` and reads it back with ``dubiq currents``. The run that
made the committed file, ``JOBS=5 make currents BUILD=build/bands``, took 3,054 s, about
51 minutes, on 5 cores, about 90 s to 140 s for each deck. Its rows at the nine corners
are the same as those of the run before the bands, which took about 20 minutes on
8 cores for 54 decks.
``make commit-currents`` copies the file to ``designs/currents/demonstrator.csv``.

The currents file starts with a comment line that names the command that wrote it,
then one row for each half, role, combination, corner and voltage.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - ``half``
     - ``left`` or ``right``
   * - ``role``
     - ``tested``, ``injecting`` or ``alone``
   * - ``combination``
     - the half's inputs ABCD, such as ``0101``
   * - ``corner``
     - a corner of the design file or one of its band edges
   * - ``vgnd_v``
     - virtual-ground voltage in V
   * - ``current_a``
     - signed current in A, positive into the virtual ground from the half

The committed file has 158,112 rows. The demonstrator's halves are one schematic, so
the left and the right half give the same currents.

Reading the currents
~~~~~~~~~~~~~~~~~~~~

``dubiq currents CURRENTS DESIGN`` reads a currents file against the corners and band
edges of a design and prints a table at VREF, one line for each. It writes no file. The reader accepts negative
currents. It stops with the line number, and dubiq writes nothing, on a missing or
repeated column, a number that does not parse or is not finite, a corner that the
design file does not name, a duplicate row, a sweep that does not run from 0 V to the
corner's VDD or has a step over 25 mV, a combination that one half or both lack, and a
corner or band edge without rows. For a band edge it names the line of its band in the
design file.
dubiq interpolates linearly between the two neighbouring voltages and stops with an
error for a voltage outside the sweep instead of extrapolating.

Currents at VREF
~~~~~~~~~~~~~~~~

The table gives the least and the greatest current of either half over the 16
combinations, from ``target/release/dubiq currents designs/currents/demonstrator.csv designs/demonstrator.toml``.
Left and right are equal. The tested and injecting currents are read at VREF = 0.6 V
and the background at 0 V, alone. The ratio is the tested half's current over the
injecting half's current of the same vector, over the 512 pairs of a vector and a
tested half in which both are above zero. The injecting half is read at VREF too, as a
stand-in for its input voltage until the sizer solves the fixed point. Of the 512
pairs, the column "no injection" counts those whose injecting half draws nothing or
less at VREF, and "no background" those with injection whose tested half draws nothing
or less.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tested at VREF (A)
     - Least tested above zero (A)
     - Injecting at VREF (A)
     - Background at 0 V (A)
     - Ratio
     - No injection
     - No background
   * - tt
     - -1.659e-9 to 2.057e-8
     - 1.320e-9
     - -1.671e-9 to 2.056e-8
     - 9.673e-9 to 5.469e-8
     - 6.421e-2 to 1.572e1
     - 96
     - 78
   * - tt_cold
     - -6.781e-11 to 5.967e-10
     - 1.335e-10
     - -6.790e-11 to 5.966e-10
     - 1.640e-10 to 1.441e-8
     - 2.237e-1 to 4.474e0
     - 192
     - 120
   * - tt_hot
     - -9.141e-8 to 1.365e-6
     - 1.121e-7
     - -9.308e-8 to 1.363e-6
     - 3.350e-7 to 2.249e-6
     - 8.223e-2 to 1.236e1
     - 96
     - 78
   * - ss_cold
     - -5.549e-11 to 2.980e-11
     - 2.330e-12
     - -5.549e-11 to 2.979e-11
     - 2.939e-12 to 1.792e-9
     - 7.821e-2 to 1.280e1
     - 224
     - 126
   * - ss_room
     - -1.062e-10 to 1.067e-9
     - 7.004e-11
     - -1.067e-10 to 1.066e-9
     - 4.114e-10 to 4.262e-9
     - 6.570e-2 to 1.535e1
     - 96
     - 78
   * - ss_hot
     - -1.089e-8 to 2.119e-7
     - 2.565e-8
     - -1.107e-8 to 2.117e-7
     - 6.650e-8 to 3.739e-7
     - 1.212e-1 to 8.317e0
     - 96
     - 78
   * - ff_cold
     - -3.868e-10 to 1.078e-8
     - 2.093e-10
     - -3.890e-10 to 1.077e-8
     - 2.073e-9 to 1.091e-7
     - 1.943e-2 to 5.205e1
     - 64
     - 56
   * - ff_room
     - -9.836e-9 to 2.372e-7
     - 2.148e-8
     - -9.979e-9 to 2.371e-7
     - 7.205e-8 to 5.314e-7
     - 9.060e-2 to 1.112e1
     - 96
     - 78
   * - ff_hot
     - -3.577e-7 to 8.053e-6
     - 7.404e-7
     - -3.682e-7 to 8.043e-6
     - 1.702e-6 to 1.293e-5
     - 9.206e-2 to 1.103e1
     - 96
     - 78

At the band edges the same command gives these currents, the tested half at VREF and the
ratio as above. A band edge of 5 C moves the greatest tested current at tt by 22 % down
and 28 % up, from 2.057e-8 A to 1.598e-8 A and 2.636e-8 A. The injecting half moves
with it, so what a word must hold is the ratio of the two halves, which the sizer
judges case by case at each band edge.

.. list-table::
   :header-rows: 1

   * - Band edge
     - Tested at VREF (A)
     - Ratio
     - No injection
   * - tt_lower
     - -1.296e-9 to 1.598e-8
     - 6.542e-2 to 1.542e1
     - 96
   * - tt_upper
     - -2.115e-9 to 2.636e-8
     - 6.344e-2 to 1.593e1
     - 96
   * - tt_cold_lower
     - -9.044e-11 to 4.777e-10
     - 2.555e-1 to 3.916e0
     - 192
   * - tt_cold_upper
     - -7.373e-11 to 7.597e-10
     - 1.959e-2 to 5.153e1
     - 160
   * - tt_hot_lower
     - -7.719e-8 to 1.130e-6
     - 7.999e-2 to 1.271e1
     - 96
   * - tt_hot_upper
     - -1.079e-7 to 1.646e-6
     - 8.464e-2 to 1.201e1
     - 96
   * - ss_cold_lower
     - -5.346e-11 to 2.644e-11
     - 6.229e-2 to 1.608e1
     - 224
   * - ss_cold_upper
     - -5.721e-11 to 3.425e-11
     - 9.869e-2 to 1.015e1
     - 224
   * - ss_room_lower
     - -8.120e-11 to 7.874e-10
     - 6.710e-2 to 1.502e1
     - 96
   * - ss_room_upper
     - -1.392e-10 to 1.439e-9
     - 6.502e-2 to 1.552e1
     - 96
   * - ss_hot_lower
     - -9.029e-9 to 1.651e-7
     - 1.160e-1 to 8.689e0
     - 96
   * - ss_hot_upper
     - -1.305e-8 to 2.715e-7
     - 1.264e-1 to 7.973e0
     - 96
   * - ff_cold_lower
     - -3.029e-10 to 8.530e-9
     - 3.190e-2 to 3.154e1
     - 64
   * - ff_cold_upper
     - -4.959e-10 to 1.367e-8
     - 8.892e-3 to 1.156e2
     - 64
   * - ff_room_lower
     - -7.883e-9 to 1.919e-7
     - 9.185e-2 to 1.096e1
     - 96
   * - ff_room_upper
     - -1.222e-8 to 2.922e-7
     - 8.962e-2 to 1.125e1
     - 96
   * - ff_hot_lower
     - -3.068e-7 to 6.886e-6
     - 9.136e-2 to 1.111e1
     - 96
   * - ff_hot_upper
     - -4.159e-7 to 9.401e-6
     - 9.282e-2 to 1.095e1
     - 96

These are facts for the sizer, not misses of a row yet. The windows will need gains
from about 0.02 to about 50, while the published states span 0.25 to 15. In the
injecting role, two (ff_cold) to seven (ss_cold) of the 16 combinations of a half draw
nothing or less at VREF. The off ground switch draws 1.6 nA at tt and 368 nA at ff_hot
out of the virtual ground, and gate current flows out into inputs held at 0 V, so
these halves push nothing into the mirror at VREF. At small currents the injecting
half sits below VREF, where its curve is larger, so fewer of them may lack injection
once the sizer solves the fixed point.

A vector whose injecting half draws nothing at its input voltage is worse than
untestable. The mirror then sinks no more than its floor, so a tested half that draws
more than the floor raises its ground above VREF although it has no defect, whatever
the word. The sizer gives such a case the usable state closest to safe as its word and
counts it as a predicted false flag (guide *Sizer*, section Words and coverage, and
design review, row 55). The mirror would need a least sink of its own, whatever the
injection, to keep such a case safe.

At ss_cold the tested halves 0000 and 1000 cannot be caught by any word. Their
background alone at 0 V is 2.9 pA and 3.7 pA, so the defect adds 1.3 pA and 1.6 pA at
VREF, while the half with its switches draws -8.4 pA and -8.1 pA there (design review,
row 46).

Currents at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~

``make currents-crossings`` runs the same bench once outside CI at the crossings that
the nine corners leave out, with a copy of the design whose corners are ff at 125 C
and 1.08 V and sf and fs at 27 C. ss at -40 C and 1.08 V is the corner ss_cold. The
run ends with ``dubiq currents`` on ``build/crossings/currents/currents.csv``, and the
table gives what it printed in the columns of the table above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tested at VREF (A)
     - Least tested above zero (A)
     - Injecting at VREF (A)
     - Background at 0 V (A)
     - Ratio
     - No injection
     - No background
   * - ff, 125 C, 1.08 V
     - -3.605e-7 to 6.706e-6
     - 6.538e-7
     - -3.692e-7 to 6.697e-6
     - 1.525e-6 to 1.082e-5
     - 9.762e-2 to 1.040e1
     - 96
     - 78
   * - sf, 27 C, 1.2 V
     - -4.072e-10 to 7.102e-8
     - 8.786e-9
     - -4.469e-10 to 7.098e-8
     - 2.202e-9 to 1.316e-7
     - 1.238e-1 to 8.120e0
     - 96
     - 78
   * - fs, 27 C, 1.2 V
     - -4.117e-9 to 1.942e-9
     - 1.023e-9
     - -4.119e-9 to 1.939e-9
     - 1.568e-8 to 5.107e-8
     - 5.276e-1 to 1.903e0
     - 416
     - 78

At fs, 13 of the 16 combinations draw nothing or less at VREF as injecting half,
against seven at most over the nine corners. The sizer and the
picker judge the nine corners of the specification, so the crossings are not in the
committed file (design review, row 59).

What BIAS draws
~~~~~~~~~~~~~~~

Besides the tested half, the comparator's gate and the junctions on BIAS load the
tested ground. At ss_cold a half of the circuit under test leaks femtoamperes to
picoamperes, about as much as these loads take, so they can hide a defect that draws no
more than the background (*dubiq architecture*, section Risks). The comparator is not
drawn yet. ``make bias-load`` puts a 2 um by 2 um nMOS, the input type that
VREF = 0.6 V needs and the size that the comparator's offset needs with margin, with its gate on BIAS at
VREF and its source at 0.15 V, and reads what the pcma draws from BIAS with no branch
selected. Both take current out of BIAS, and the table gives them and their sum with
the sign of the tested half's current, so a negative load adds to the mirror's sink.

.. list-table::
   :header-rows: 1

   * - Corner
     - pcma, no branch selected (pA)
     - Comparator gate (pA)
     - Sum (pA)
     - Least tested current above zero (pA)
   * - tt
     - -6.34
     - -5.37
     - -11.7
     - 1,320
   * - tt_cold
     - -3.02
     - -3.47
     - -6.49
     - 134
   * - tt_hot
     - -43.2
     - -9.74
     - -52.9
     - 112,000
   * - ss_cold
     - -0.69
     - -0.87
     - -1.57
     - 2.33
   * - ss_room
     - -1.49
     - -1.30
     - -2.79
     - 70.0
   * - ss_hot
     - -28.5
     - -2.28
     - -30.8
     - 25,700
   * - ff_cold
     - -13.0
     - -13.1
     - -26.1
     - 209
   * - ff_room
     - -27.4
     - -21.5
     - -48.8
     - 21,500
   * - ff_hot
     - -107
     - -40.8
     - -147
     - 740,000

At ss_cold the smallest positive tested half, 2.33 pA at VREF, is only 1.5 times the
1.57 pA that BIAS takes, and at ff_cold it is 8 times. At every other corner it is 20
times or more. The halves at or below zero draw less than BIAS takes at every corner.
The same run gives the gate current again from the input split into two 1 um
fingers, within 17 %, and the pcma's current again after a sweep of BIAS from 0 V,
within 0.05 %. A plain ``.op`` of the idle pcma at ss_cold ends on a wrong point after
gmin stepping, 489 pA, so the bench reads its figures from a short ``.dc`` of BIAS.

Checks of the currents
~~~~~~~~~~~~~~~~~~~~~~

The test ``bench_current_matches_gates_simulated_alone`` in
``tests/currents_simulation.rs`` simulates one sg13g2_nand2_1 and one sg13g2_nor2_1
alone with their VSS at VREF, and the switches cell alone in the state of the role. At
tt and combination ``1100``, 256 times the NAND's 57.8 pA and 256 times the NOR's
-0.13 pA give 14.77 nA for the left half alone, as the committed file does. With the
switches' -1.60 nA the left half as tested half gives 13.17 nA, and with -1.62 nA the
right half as injecting half 13.16 nA, both as in the file. The test holds each to
1 %, so a factor of two, a sweep of the other half's ground, a half without its
inputs or a half without its switches fails. The two test-mode roles differ by less than 1 % at this point, so the test does
not tell them apart.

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

The specification ends CI within 60 minutes. Of these, the sensor stage has 30 minutes
on 2 cores for DRC, LVS, extraction, the evaluation of 16 vectors at three corners and
its faults (*dubiq architecture*, section CI time budget). The evaluation runs both
halves in one deck, so one of its operating points costs about as much as one half of
twice the gates. Each vector takes seven operating points for each tested half, 224 at
each corner and 672 for the three corners, and the picker fault runs the evaluation a
second time. With 512 gates per half the sensor holds about 1,024 gates, about 1.1 s for
each further ``.op``, and the two evaluations take about 25 minutes of one core, about
13 minutes on 2 cores. With 1,024 gates per half the sensor holds 2,048 gates, about
2.9 s for each ``.op`` when the growth between 1,024 and 4,096 gates is followed, and
the evaluations alone would take about 32 minutes on 2 cores, over the stage's budget
before DRC, LVS and extraction. The table times ``.op`` only. The evaluation bench runs
its steps as a series of ``.op`` in one run, but the settle bench, which times step 6,
is a transient (*dubiq architecture*, section Benches), and it is timed when the sensor
is built. The demonstrator therefore has 256 NAND and 256 NOR gates in each half,
512 in all.
