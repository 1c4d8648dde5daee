Sizer
=====

``dubiq size`` chooses the finger counts of the pcma's input and output branches from
the background currents of the circuit under test. For every vector and tested half,
which dubiq calls a case, it forms the window of gains that avoids a false flag at
every corner and catches a defect at each corner. It then searches the fewest Q1 and
Q2 fingers whose states cover those windows, and writes a design file that
``dubiq compile`` reads. The architecture's sections Gain window of a vector, Finger
range, Mismatch budget and The tool are the plan.

The sizer does not finish yet on the demonstrator's currents. It stops with an error,
and the section Result on the demonstrator says why.

Running the sizer
-----------------

.. code-block:: sh

   target/release/dubiq size designs/currents/demonstrator.csv designs/demonstrator.toml \
       --finger designs/finger/regulated_gain_2x10_r1.csv --tolerance 0.1 --out build/sized.toml

``make size`` runs the same command and keeps what it prints in
``build/size/report.txt``, even when it stops. ``make commit-size`` copies the report to
``designs/size/demonstrator.txt``.

.. list-table::
   :header-rows: 1

   * - Input
     - What the sizer takes from it
   * - currents file
     - each half's tested current at VREF, its injecting curve, and its background at
       0 V alone (guide *Circuit under test and switches*)
   * - design file
     - the unit finger, VREF, the corners, the number of input and output branches, and
       every other cell, which the sized design keeps
   * - ``--finger`` per-finger table
     - INJCT and the current sunk per output finger against the current per input
       finger at every corner, state A/A of the finger study, from 1 pA to 10 uA
   * - ``ranges.csv`` beside it
     - the finger's range within the specification's 5 %, its size and its ratio of Q3
       to Q2 and Q4 to Q1
   * - ``mismatch.csv`` beside it
     - the mismatch constant c against the current per finger
   * - ``--tolerance``
     - the ratio tolerance t of the windows, from 0 up to 1

The sizer refuses a finger whose size differs from the design's, a candidate with no
range or with two, a table without a corner of the design, and any missing, garbled or
non-finite value, with the file and line.

Windows
-------

A state with k selected input fingers and o selected output fingers sinks S from the
tested half. The injection is the fixed point I = I_L(V_in(I / k)), where I_L is the
injecting half's curve and V_in the per-finger table's INJCT. The sizer solves it by
bisection. It takes the injecting half as drawing nothing where V_in would lie above
VDD, and otherwise never extrapolates. A fixed point under the table's lowest current
per finger is "below the table", and the state then cannot be shown safe at that
corner. Inside 200 nA to 5 uA, S is o / k times the injection. Outside, S lies between
o times the table's sink per output finger with every finger selected (state AB/AB)
and o times the sink beside unselected fingers (state A/A), both at I / k, because the
unselected fingers leak into BIAS. The mirror's error e is 0.05 on both sides.

.. list-table::
   :header-rows: 1

   * - Condition
     - Inequality
     - Where it must hold
   * - no false flag
     - least S (1 - e) > I_test(VREF - 10 mV) (1 + t)
     - every corner, because the word is programmed without knowing the corner
   * - detection
     - greatest S (1 + e) < (I_test + I_def)(VREF + 10 mV) (1 - t)
     - each corner on its own

The 10 mV on either side of VREF is the specification's comparator offset, because the
tested half's current is steep near VREF. A tested half that draws nothing or less
keeps the first inequality with any sink. The defect draws the half's background
alone at 0 V and falls linearly to zero at VDD. The tolerance t then covers what the
model leaves out, such as the steering's drop and the idle bridge cell.

Constraints and search
----------------------

A state may be used only when its k keeps 200 nA / k to 5 uA / k per finger inside the
finger's range and its gain sigma, the square root of c (1 / A_in + 1 / A_out) with c
at 200 nA / k, is 1.2 % or less. The sizer prints, for each k of the range, the fewest
outputs that meet the bound. For ``regulated_gain_2x10_r1`` the range gives 4 to 11
selected inputs, but 4 inputs have no usable state, and 5 inputs need 36 outputs or
more.

Testability comes first. For every case the sizer tries every usable k with up to
1,000 output fingers and keeps the most corners that one state detects while free of
false flags at every corner. That is the case's target. A case whose target is zero
corners is untestable and listed.

The search has limits. Unless you give ``--most-fingers``, the design may have as many
Q1 and Q2 fingers as the area budget of 3,300 um2 holds at a gate share of 0.6 with Q3
and Q4, 49 for this finger. ``--most-branch-fingers`` limits a branch, 40 by default.
Before it searches, the sizer computes the targets again with the outputs that the
limits allow. It stops, naming the first case and the outputs that it needs, when a
case then reaches fewer corners, because only a larger mirror covers it.

The search tries totals of Q1 and Q2 fingers from the least up, with each branch's
fingers sorted, and in each total every split in a fixed order, so the same inputs
give the same design. The first design whose usable states give every case its target
wins, and each case takes the first state in word order that reaches it. Q3 and Q4
follow from the ratio. A case that no state keeps free of false flags has no fallback
word, so the sizer stops on it after the search. It prints the gate area and a box of
the gate area over 0.6 against the budget.

The plan calls a case testable when one ratio detects it at every corner. No case of
the demonstrator's currents reaches all nine corners, so the sizer takes the most
corners one state reaches instead. It also sizes with the one finger given by
``--finger`` and its ratio, while the plan has the sizer choose among fingers.

Result on the demonstrator
--------------------------

``make size`` with tolerance 0.1 on ``designs/currents/demonstrator.csv`` and the
extended per-finger table took 7 s. Its report is ``designs/size/demonstrator.txt``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cases detected by a state safe at every corner
     - Cases that some state keeps safe at this corner alone
   * - tt
     - 92
     - 512
   * - tt_cold
     - 234
     - 512
   * - tt_hot
     - 250
     - 512
   * - ss_cold
     - 156
     - 512
   * - ss_room
     - 0
     - 512
   * - ss_hot
     - 22
     - 512
   * - ff_cold
     - 270
     - 494
   * - ff_room
     - 194
     - 512
   * - ff_hot
     - 282
     - 512

Of the 512 cases, 132 are untestable at every corner, and 18 have no state that keeps
them free of false flags at ff_cold, because their injecting half draws almost
nothing (design review, row 55). No fixed point lies below the table. The sizer stops
before the search. Within 49 fingers a design has at most 46 selected outputs, and 70
cases need more to reach their targets. The first, tested half 0001 against injecting
half 0000, needs 961 outputs over 5 inputs, a gain of 192, for its one corner.

Earlier runs with the A/A sink alone, without the offset and with 120 fingers, searched
61 million designs and reached at most 416 to 428 of about 500 cases with three or
four branches a side (design review, rows 65 to 67).

The sized design, the move of ``signoff/core.toml`` to it and its gain rows wait for a
plan that gives the mirror a least sink, and for a target of fewer corners than the
ideal (``unbuilt:tool:size``).

Checks
------

``tests/size.rs`` holds the sizer's tests. They build fingers and cases in the test code. They
work a window of one vector for both tested halves with a state just past each edge,
and compare the search with a plain enumeration of every finger count on three cases.
A vector that no usable ratio reaches is listed while the others are sized. A vector
that only a larger mirror covers stops a tight search by name and fits a loose one. A
case with no safe state stops the search by name. Targets keep the greatest count in
both orders of two cases, the fixed point is checked below, at and above the table,
and a garbled finger of every kind above is refused.

The tests in ``tests/size_simulation.rs`` compare the predicted sink with a
simulation of the demonstrator's pcma in state ``001100``, five output over ten input
fingers, at BIAS = VREF. At 50 nA and tt the sizer predicts 24.87 nA to 24.88 nA and
the pcma sinks 24.89 nA, inside the bounds widened by 10 %. At 850 pA and ff_cold it
predicts 9.6 pA to 18.7 pA and the pcma sinks 20.7 pA, because its 30 unselected output
fingers leak more into BIAS than the study's 8. That test is a listed miss (design
review, row 67).
