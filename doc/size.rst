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

``--most-fingers`` and ``--most-branch-fingers`` change the search's limits of 120 Q1
and Q2 fingers in all and 40 in a branch. ``make size`` runs the same command and keeps what it prints in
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
bisection and never extrapolates. A fixed point under the table's lowest current per
finger is "below the table", and the state then cannot be shown safe at that corner.
Inside 200 nA to 5 uA, S is o / k times the injection. Outside, S is o times the
table's sink per output finger at I / k, floor included. The mirror's error e is 0.05
on both sides.

.. list-table::
   :header-rows: 1

   * - Condition
     - Inequality
     - Where it must hold
   * - no false flag
     - S (1 - e) > I_test(VREF) (1 + t)
     - every corner, because the word is programmed without knowing the corner
   * - detection
     - S (1 + e) < (I_test(VREF) + I_def(VREF)) (1 - t)
     - each corner on its own

A tested half that draws nothing or less at VREF keeps the first inequality with any
sink. The defect draws the half's background alone at 0 V and falls linearly to zero
at VDD, so I_def(VREF) is that background times (1 - VREF / VDD).

Constraints and search
----------------------

A state may be used only when its k keeps 200 nA / k to 5 uA / k per finger inside the
finger's range, which gives 4 to 11 selected inputs for ``regulated_gain_2x10_r1``, and
when its gain sigma, the square root of c (1 / A_in + 1 / A_out) with c at 200 nA / k,
is 1.2 % or less.

Testability comes first. For every case the sizer tries every usable k with up to
1,000 output fingers and keeps the most corners that one state detects while free of
false flags at every corner. That is the case's target. A case whose target is zero
corners is untestable and listed. A case that no state keeps free of false flags has
no fallback word, so the sizer stops on it with an error once the search has run.

The search tries totals of Q1 and Q2 fingers from the least up, with each branch's
fingers sorted and at most 40, up to 120 in all. In each total it tries every split in
a fixed order, so the same inputs give the same design. The first design whose usable
states give every case its target wins, and each case takes the first state in word
order that reaches it. Q3 and Q4 follow from the ratio. The sizer prints the gate area
and a bounding box of the gate area over 0.6 against the budget of 3,300 um2.

Result on the demonstrator
--------------------------

``make size`` with tolerance 0.1 on ``designs/currents/demonstrator.csv`` and the
extended per-finger table took 2 min 46 s. Its report is
``designs/size/demonstrator.txt``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cases detected by a state safe at every corner
     - Cases kept safe by some state
   * - tt
     - 108
     - 512
   * - tt_cold
     - 252
     - 512
   * - tt_hot
     - 252
     - 512
   * - ss_cold
     - 174
     - 512
   * - ss_room
     - 4
     - 512
   * - ss_hot
     - 52
     - 512
   * - ff_cold
     - 278
     - 496
   * - ff_room
     - 202
     - 512
   * - ff_hot
     - 288
     - 512

Of the 512 cases, 126 are untestable at every corner. No fixed point lies below the
table at any corner. The sizer stops for two reasons.

* Sixteen cases have no state that keeps them free of false flags at ff_cold. Their
  injecting half is 0000 or 1000 and their tested half 1100 to 1111. The injecting half
  draws almost nothing, so even a gain of 250 sinks less than the tested half, and no
  word avoids a false flag (design review, row 55).
* No design of three input and three output branches within 120 fingers gives the
  other 496 cases their targets. The best, Q1 of 4, 5 and 6 fingers and Q2 of 11, 12
  and 29, reaches 416 of them.

Three more runs, with the same command and another option, were tried. Up to 200
fingers in all the best stays at 416 cases. With tolerance 0 it reaches 426 of 498, and
a design file of four input and four output branches reaches 428 of 496 within 60
fingers. Each run first leaves short the tested half 0001 against the injecting half
0000 (design review, row 65).

The sized design, the move of ``signoff/core.toml`` to it and its gain rows wait for a
plan that gives the mirror a least sink, and for a choice between more branches and a
weaker target (``unbuilt:tool:size``).

Checks
------

``tests/size.rs`` holds the sizer's tests. They build fingers and cases by hand. They
work a window of one vector for both tested halves with a state just past each edge,
and compare the search with a plain enumeration of every finger count on three cases.
A vector that no usable ratio reaches is listed while the others are sized. A vector
that only a larger mirror covers stops a tight search by name and fits a loose one. A
case with no safe state stops the search by name. Targets keep the greatest count in
both orders of two cases, the fixed point is checked below, at and above the table,
and a garbled finger of every kind above is refused.

The test ``predicted_sink_below_the_gain_range_matches_the_pcma`` in
``tests/size_simulation.rs`` compares one predicted sink with a simulation. State
``001100`` of the demonstrator, five output over ten input fingers, at 50 nA and tt is
below 200 nA, so the sizer takes its sink from the per-finger table, 24.87 nA. The
demonstrator's pcma netlist sinks 24.89 nA in that state at BIAS = VREF. The test holds
them to 10 %.
