Programmable current-mirror amplifier
=====================================

The programmable current-mirror amplifier (PCMA) sinks a programmable multiple of the
injection current at INJCT from BIAS. It is a Wilson mirror with a regulated drain, whose
input and output sides are split into branches of identical unit fingers. An activation
word selects a non-empty set of input branches and a non-empty set of output branches, and
the gain of that state is the number of selected Q2 fingers over the number of selected Q1
fingers. The circuit follows A Built-In I_DDQ Testing Circuit, section 2, with the
improved Wilson form, and adds the drain regulation and the reverse-biased output
branches that the finger study chose (section Finger study below).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INJCT
     - input
     - injection current from the injecting half, into the drains of the common Q4
   * - BIAS
     - output
     - sink current, the drains of Q3, held near VREF by the tested half
   * - SEL1 to SEL3
     - input
     - select input branches 1 to 3, high selects
   * - SEL4 to SEL6
     - input
     - select output branches 1 to 3, high selects
   * - VDD, VSS
     - supply
     - 1.2 V nominal, and ground with the substrate

Circuit
-------

The injection flows from INJCT through the common Q4 to the node COMMON, and from there
through the series switch of each selected input branch into its Q1 fingers. Every Q4
finger of the design belongs to the common Q4, whatever the state. Each output branch is
a stack of Q3 fingers from BIAS, series switch fingers, and Q2 diode fingers to VSS. A
transmission gate ties the gate of each branch's Q1 or Q2 fingers to the common gate
line GATE when the branch is selected, and a pull-down holds it at VSS when it is not.
Each branch has its own select inverter.

A drain amplifier drives the gate of the common Q4, the node REGULATE, so that COMMON
follows GATE, which a Q4 diode cannot ensure at ff and 125 C, where its gate voltage falls
under 4 kT/q. The drain of Q1 sits under COMMON by the drop of its branch's one input
switch, which lies outside the loop. That drop grows with the current, to 14.8 mV at tt
and 5 uA on two input fingers (design review, row 50), and costs less than 1.3 % of gain
because Q1 is long. The regulation holds only while the common Q4 stays in saturation,
which it leaves at ff and 125 C at the low end of the finger's range (rows 29 and 42). The amplifier is a pMOS pair with an nMOS current-mirror load. A replica
of the unit finger on GATE sets its tail current to two fingers' worth, so its bias
follows the injection. A cap_cmim Miller capacitor from REGULATE to INJCT splits the
poles of the two loops. Without it the loop oscillates when INJCT is fed by an ideal
source.

An unselected output branch is reverse-biased, not merely switched off. Its own gate
steering puts its Q3 gates at VSS, and a long pMOS pull-up puts the Q3 sources at VDD,
so that BIAS is the source of Q3 and its gate sits 0.6 V under it. A selected output
branch has its Q3 gates on INJCT. An unselected input branch is switched off only,
because its switch can be reverse-biased by no more than COMMON.

.. list-table::
   :header-rows: 1

   * - Device
     - Per branch
     - Nets (drain, gate, source)
   * - Q1
     - ``q1`` unit fingers
     - Dk, Gk, VSS
   * - input switch
     - one finger
     - COMMON, SELk, Dk
   * - common Q4
     - ``q4`` unit fingers added to it
     - INJCT, REGULATE, COMMON
   * - Q2
     - ``q2`` unit fingers
     - Xk, Xk, VSS
   * - output switch
     - one finger for each Q3 finger
     - Bk, SELk, Xk
   * - Q3
     - ``q3`` unit fingers
     - BIAS, Hk, Bk
   * - Q3 steering
     - a transmission gate from INJCT and a pull-down
     - Hk
   * - Q3 pull-up
     - one pMOS, on when unselected
     - Bk, SELk, VDD
   * - drain amplifier
     - once, with its replica and the Miller capacitor
     - output REGULATE, inputs COMMON and GATE

The transmission gates carry no DC current. The Q3 to Q2 ratio and the Q4 to Q1 ratio are
one design variable that every branch shares, because Q3 and Q4 must run at one density.

Design file
-----------

You describe a PCMA in a TOML design file such as ``designs/demonstrator.toml``.
All sizes are in um.

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
   * - ``kit``
     - process kit, ``ihp-sg13g2``
   * - ``vdd``, ``vref``
     - nominal supply, and the comparator reference at which BIAS is held in the gain bench
   * - ``[finger]`` ``width``, ``length``
     - unit finger of Q1, Q2, Q3 and Q4
   * - ``[switch]`` ``width``, ``length``
     - one series switch finger of an output branch
   * - ``[steering]``
     - length and widths of the transmission gate, pull-down and select inverter
   * - ``[input_switch]`` ``width``, ``length``
     - the one series switch of an input branch
   * - ``[cascode_steering]``
     - length and widths of the Q3 transmission gate and pull-down, and the width and
       length of the Q3 pull-up
   * - ``[amplifier]``
     - ``pair_width``, ``pair_length`` and ``pair_fingers`` of the pMOS pair, mirror and
       each half of the tail, and ``load_width``, ``load_length`` of the nMOS loads
   * - ``[miller]`` ``width``, ``length``
     - sides of the cap_cmim Miller capacitor, about 1.5 fF per um2
   * - ``[[input]]`` ``q1``, ``q4``
     - finger counts of one input branch, in the order SEL1, SEL2, SEL3
   * - ``[[output]]`` ``q2``, ``q3``
     - finger counts of one output branch, in the order SEL4, SEL5, SEL6
   * - ``[states]`` ``used``
     - activation words of the used states
   * - ``[cut]`` ``nand_gates``, ``nor_gates``
     - gates in each half of the circuit under test (guide *Circuit under test and switches*)
   * - ``[switches]``
     - ground switch fingers, steering transmission gates and decoder of the mode and
       steering switches (guide *Circuit under test and switches*)
   * - ``[[corner]]`` ``name``, ``process``, ``vdd``, ``temperature``
     - corners of the benches that dubiq writes, in the specification's order, with
       process ``tt``, ``ss``, ``ff``, ``sf`` or ``fs`` of ``cornerMOSlv.lib``

An activation word is written SEL1 first. The word ``100011`` selects input branch 1
and output branches 2 and 3.

Every branch must have the Q4 to Q1 ratio of the first input branch, and every output
branch the same Q3 to Q2 ratio. dubiq refuses a design that breaks it, with the field
and line of the first branch that differs. With fewer Q3 and Q4 fingers INJCT rises,
and with unequal ratios Q3 and Q4 run at different densities.

Running
-------

``make views`` writes ``build/pcma/pcma.spice``, ``build/pcma/pcma.gds``,
``build/pcma/pcma.lef`` and the gain bench ``build/benches/gain.sp``, copies the kit's
``.spiceinit`` beside the bench, and lists the files it wrote. It also writes the other
cells and the currents decks, and says how many currents decks it wrote.
``signoff run signoff/core.toml`` runs DRC, LVS, extraction, the LEF check and the
gain rows on the extracted netlist.

``make tool`` builds the command as ``target/release/dubiq``, which is not on the PATH.
This guide writes it as ``dubiq``. From the repository root,
``target/release/dubiq states designs/demonstrator.toml`` lists all 49 states with their
gains, and ``cargo run --release -- states designs/demonstrator.toml`` builds the command
first and does the same.

You run the gain bench by hand at tt from its own folder after ``make views``. The kit's
``.spiceinit`` finds the models through PDK_ROOT and PDK, so set both first.

.. code-block:: sh

   export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
   cd build/benches
   ngspice -b gain.sp

The bench prints ``error_pct`` for every used state at 200 nA, 1 uA and 5 uA on the
schematic netlist. ``benches/run_corner.sh`` runs a deck at another corner with another
netlist, as signoff does. For example,
``benches/run_corner.sh build/benches/gain.sp build/pcma/pcma.spice build/runs/gain/ss_cold ss -40 1.08``
writes ``build/runs/gain/ss_cold/run.log`` and prints its results.

Choice of VREF
--------------

VREF is the lowest BIAS at which the mirror's largest output current stays in saturation
at ss, -40 C and 1.08 V, with some margin. ``bash benches/vref_sweep.sh build 2.66u``
sweeps BIAS for state ``100011`` (gain 15) on the schematic netlist at 2.66 uA, which puts
1.33 uA on each of its two input fingers and on each of its 30 Q2 fingers, the upper end
of the chosen finger. The table gives the sunk current over the predicted one.

.. list-table::
   :header-rows: 1

   * - BIAS
     - ss_cold
     - ss_room
     - tt
     - ff_hot
   * - 0.45 V
     - 0.926
     - 0.947
     - 1.000
     - 0.993
   * - 0.50 V
     - 1.007
     - 1.004
     - 1.001
     - 0.995
   * - 0.55 V
     - 1.007
     - 1.005
     - 1.002
     - 0.996
   * - 0.60 V
     - 1.007
     - 1.005
     - 1.002
     - 0.997

The demonstrator sets VREF to 0.6 V, about 0.1 V above the knee at ss_cold. INJCT is
0.939 V there at 0.6 V. Without the second argument the sweep runs at 5 uA, which puts
2.5 uA on each finger, beyond the finger's range. INJCT then sits above VDD at the ss
corners and the output does not reach its current at any BIAS (0.886 at ss_cold and
0.6 V), so that sweep no longer sets VREF. The first PCMA, the demonstrator of commit
59054a1 with 2 um by 5 um fingers and Q4 diodes, had its knee at about 0.5 V at 5 uA and
chose 0.6 V in the same way. At that commit, ``make views`` and then
``bash benches/vref_sweep.sh build`` gave 0.810 of the predicted current at 0.45 V and
0.990 at 0.50 V at ss_cold.

The sweep and the gain bench measure the same current in two ways. At tt and 0.6 V the
5 uA sweep gives 1.00219, an error of +0.22 %, and the gain bench on the extracted
netlist (``signoff run signoff/core.toml``) gives +0.22 % for state ``100011`` at 5 uA.

Layout
------

``dubiq tile`` draws the pcma from the design file and ``rules/sg13g2.toml``.
``dubiq floorplan DESIGN`` draws it in memory only and prints the box, the gate share
of the Q1 to Q4 fingers, the centroid of every branch and the time it took, so that
you, or the sizer, can judge a design without writing GDS.

Floorplan
~~~~~~~~~

The cell is a stack of rows of fingers inside a guard ring. From the bottom up you
find these parts. The Q1 and Q2 fingers, whose ratio is the gain, form one array, and the
Q3 and Q4 fingers, which set only the drain voltages, form another. One array of all four
would give every row the nets of both and so about twice the tracks.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
   * - Q3 and Q4 array
     - the Q3 fingers of every output branch and the fingers of the common Q4, in
       common centroid, with a dummy at each row end
   * - Rows of switches
     - the series switches, gate steering, Q3 steering and Q3 pull-up of each branch,
       branch by branch, then the drain amplifier, each pMOS run in an NWell island
       with its own tap
   * - Q1 and Q2 array
     - the Q1 and Q2 fingers of every branch and the amplifier's replica, in common
       centroid, with a dummy at each row end
   * - BIAS spine
     - on the left edge, BIAS between two VSS shields under a VSS plate on Metal3
   * - BIAS plates
     - in each row of the output array, a Metal3 strip on VSS over the BIAS track, with
       a pad at each end that lands it on the two VSS shield tracks
   * - Buses
     - vertical Metal3 lines, each at the x that keeps its row tracks shortest, and
       Metal4 bridges where a bus of the output array crosses a BIAS plate
   * - Miller capacitor
     - cap_cmim over the rows, left of the INJCT and REGULATE buses
   * - Guard ring and tie rows
     - contacted p+ ring on VSS around everything, and p+ rows across it where the
       latch-up reach needs them

Every row carries horizontal Metal2 tracks, one for each net that it holds, and the
tracks set the row's height, so each row gets the height that its own tracks need. The
fingers of an array are all alike, and rows of another height differ only in the tracks
over their fingers and in the space to the next row. A branch's centroid moves with the
heights, by at most 0.25 of a row pitch in the demonstrator. INJCT, BIAS and VSS have
their pins at the bottom edge, the select inputs and VDD at the top. INJCT has its pin on
Metal4 when too little Metal3 fits between the bottom edge and the first BIAS plate.

A bus of the output array leaves Metal3 one metal space before a BIAS plate, passes over
the plate on Metal4 and comes back through a Via3 on each side, so that the plate stays
whole and BIAS stays shielded from the bus. Two such buses keep an empty slot between
them. Magic, which extracts the layout for LVS, closes the Via3 layer as it reads it
(the kit's Magic input rules grow and shrink it), so two Via3 at the least space of
0.22 um become one contact, and buses on neighbouring slots would be shorted in the
extracted netlist. With a slot between them the cuts lie 0.63 um apart.

The bridges do not open BIAS to the buses. In the netlist that Magic extracts for
``signoff run signoff/core.toml``, BIAS of the demonstrator couples 5.55 fF to B6,
4.41 fF to H6, 1.15 fF to REGULATE, 0.78 fF to COMMON and 0.43 fF to INJCT, against
6.46 fF, 4.76 fF, 1.71 fF, 1.47 fF and 0.50 fF in the strip of the previous commit, and
286 fF to VSS, against 342 fF.

Common centroid
~~~~~~~~~~~~~~~

The fingers of each array fill a grid of rows and columns. Each branch takes pairs of
slots that mirror through the grid's centre. An odd branch puts its last finger on the
centre slot, if the grid has one, or shares the mirrored pair nearest the centre with
another odd branch, the smallest branch first and the replica last, because a finger
off the centre moves the centroid of a small branch most. The other pairs fill from the
outer rows in, largest branch first, so that a large branch takes whole rows and a row
holds few nets and few tracks. Free slots become dummies.

The tiler tries every number of columns and keeps the least box among the widths whose
branches all lie within one finger pitch of their array's centre in both axes. It tries
the widths in order of a lower bound of their box, both arrays' fingers and row end
dummies at the least row pitch, and stops once that bound exceeds the least box drawn.
The bound only prunes. A test holds it under the drawn box of every width. Since tie rows
lift the latch-up limit on the box, no design is too large for every width. The tiler
refuses a design before it draws any width only where a part of it cannot be drawn at
all, such as a Miller capacitor over the MIM's largest area (SG13G2 Layout Rules, section
6.11, rule MIM.g), and names the reason.

``dubiq floorplan`` takes 16 ms to 26 ms for a design of 10 input and 11 output fingers,
57 ms to 61 ms for the demonstrator and 0.61 s to 0.65 s for 40 fingers in every branch,
in three runs each on one core of this project's machine. A reviewer's run on a busier
machine took 2.3 s for 40 fingers in every branch at a Q3 to Q2 ratio of 2. A sizer that judges 1,000
designs of the first size so spends about 20 seconds.

Guard ring and tie rows
~~~~~~~~~~~~~~~~~~~~~~~

Every n+ point of an nMOS must lie within 20 um of a p+ substrate tie (SG13G2 Layout
Rules, section 7.2.2, rule LU.b). The ring ties the substrate around the cell. Where a
row of nMOS would lie further than twice the reach from the ring's bottom and from the
last tie, the tiler puts a tie row under it, a contacted p+ strip across the ring that
joins both of its sides, and it then drops every tie that the rows can do without. The
demonstrator needs none. A design of 40 fingers in every branch, 78.5 um high, needs one.

The ring is also the VSS of the cell. Each row's VSS track ends on the ring by a Via1, on
both of its sides above the output array and on its right side in the output array,
where the BIAS spine runs up the left. The shields of BIAS end on the ring, and the VSS
pin lies on it, so the ring is what joins the VSS of the rows. Without it the rows' VSS and the substrate fall apart, and LVS fails.
The planted fault ``guard_ring_deleted`` draws no ring and must fail ``lvs``.

Figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~

The figures after come from ``dubiq floorplan designs/demonstrator.toml`` and
``dubiq floorplan tests/cases/tile/least_usable.toml``. The second design has the
demonstrator's devices with inputs of 1, 4 and 5 and outputs of 2, 4 and 5 fingers, the
least that the sizer can use. The figures before come from the GDS that ``dubiq tile``
of the previous commit (d569443) writes for the same design files, measured outside the
repository with a KLayout script that is not kept.

.. list-table::
   :header-rows: 1

   * - Figure
     - Demonstrator, before
     - Demonstrator, after
     - 10 and 11 fingers, before
     - 10 and 11 fingers, after
   * - Columns and rows
     - 20, 3 and 3 rows
     - 11, 5 and 5 rows
     - 8, 3 and 3 rows
     - 6, 4 and 4 rows
   * - Box
     - 245.1 um by 32.6 um, 8,001 um2
     - 143.7 um by 37.7 um, 5,414 um2
     - 114.9 um by 37.6 um, 4,314 um2
     - 89.3 um by 35.4 um, 3,159 um2
   * - Q1 to Q4 gate share
     - 25.0 %
     - 36.9 %
     - 19.5 %
     - 26.6 %
   * - Branch farthest from its centre
     - Q1 of SEL2, 19.97 um in x
     - Q2 of SEL4, 0.72 um in y
     - Q1 of SEL1, 16.34 um in x
     - Q1 of SEL1, 5.45 um in x and 1.37 um in y
   * - The same in pitches
     - 1.83
     - 0.25
     - 1.50
     - 0.50 and 0.47

The next table gives the centroid of every branch against the centre of its array, dx
and dy in um, from the same runs.

.. list-table::
   :header-rows: 1

   * - Fingers
     - Demonstrator, before
     - Demonstrator, after
     - 10 and 11 fingers, before
     - 10 and 11 fingers, after
   * - Q3 of SEL4
     - 11.98, 0.00
     - 0.00, 0.52
     - 0.00, 0.00
     - 0.00, 0.00
   * - Q3 of SEL5
     - 0.00, 0.00
     - 0.00, 0.36
     - 0.00, 0.00
     - 0.00, 0.00
   * - Q3 of SEL6
     - 0.00, 0.00
     - 0.00, 0.00
     - -3.27, 0.00
     - -1.09, -0.38
   * - common Q4
     - -3.99, 0.00
     - 0.00, 0.06
     - 0.00, 0.00
     - 0.00, 0.00
   * - Q1 of SEL1
     - 0.00, 0.00
     - 0.00, -0.22
     - -16.34, 0.00
     - -5.45, -1.37
   * - Q1 of SEL2
     - 19.97, 0.00
     - 0.00, -0.22
     - 0.00, 0.00
     - 0.00, 0.00
   * - Q1 of SEL3
     - 0.00, 0.00
     - 0.00, -0.09
     - -5.45, 0.00
     - 1.09, 0.27
   * - Q2 of SEL4
     - -11.98, 0.00
     - 0.00, -0.72
     - 0.00, 0.00
     - 0.00, 0.00
   * - Q2 of SEL5
     - 0.00, 0.00
     - 0.00, -0.11
     - 0.00, 0.00
     - 0.00, 0.00
   * - Q2 of SEL6
     - 0.00, 0.00
     - 0.00, 0.00
     - 5.45, 0.00
     - 1.09, -0.27

The demonstrator got denser because the ring no longer holds the array in one strip of
at most about 41 um. Both designs got denser because every row gets the height of its
own tracks, the select inputs leave by buses to the top edge instead of by tracks to the
right edge, and the nets of the output array have their buses at their devices instead
of in a channel right of the rows. The channel had made their tracks in the row of
switches run to the right edge, 9 of the 11 tracks of that row in the second design.

The replica, which is not a branch, may lie further off, up to one row pitch in the
demonstrator. A single finger, as Q1 of SEL1 in the second design, can only come within
half a pitch of a centre that lies between two columns or two rows.

Where the area goes
~~~~~~~~~~~~~~~~~~~

The gains that fit the pcma's budget depend on the density of the array, and its
target is a gate share of 45 % or more (*dubiq architecture*, section Layout). Neither
design reaches it, while designs with more fingers do (section Gain on the new layout).
No design within the pcma's budget of 3,300 um2 does: over 7,056 designs of 1 to 7 fingers a branch the best
share within it is 33.6 %, in a review run outside the repository (design review, row 82). The demonstrator's box
divides as follows (``dubiq floorplan designs/demonstrator.toml``, rows read from the GDS
that ``make views`` writes).

.. list-table::
   :header-rows: 1

   * - Part
     - Height
     - Area
     - Share of the box
   * - Q3 and Q4 array, 5 rows of 2.77 um to 3.40 um
     - 15.96 um
     - 2,294 um2
     - 42 %
   * - Rows of switches and amplifier
     - 6.76 um
     - 972 um2
     - 18 %
   * - Q1 and Q2 array, 5 rows of 2.73 um to 2.95 um
     - 13.63 um
     - 1,959 um2
     - 36 %
   * - Ring and clearances below and above the rows
     - 1.32 um
     - 190 um2
     - 4 %

Each band takes the box's whole width of 143.7 um, of which the BIAS spine and the ring's
sides take 2.2 um. The two array bands hold the 2,000 um2 of gate in 4,253 um2, a share
of 47.0 % on their own. A finger of 2 um by 10 um takes a slot of 10.89 um, and a row is
2.73 um high with a single branch and up to 3.40 um with two branches and BIAS, because
each branch that a row holds needs a track of its own. Of the 130 slots of the
demonstrator's arrays, 101 hold fingers, 20 are row end dummies and 9 are free.

So the rest of the way to the target lies in the rows themselves, and the rows of
switches and the amplifier, which hold 18 % of the box, do not shrink with the arrays.
Rows with fewer branches weaken the interdigitation. Q1 and Q2 fingers that share their
VSS source diffusion save about 2.5 % of a row's width, and only if the fingers of the
Q3 and Q4 array can share theirs too (design review, row 78).

Gain on the new layout
~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/core.toml`` on the new layout passes DRC, LVS, extraction and the
LEF check, and catches both planted faults that can be caught. Its gain errors at the nine
corners lie within 0.00001 % of the strip's, value by value, and its INJCT headroom is the
same. The table gives both runs, the strip's at the previous commit (d569443) and the new
layout's at this one, with the gain error over the 30 values of each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error, strip
     - Gain error, new layout
     - Least VDD minus INJCT, strip
     - Least VDD minus INJCT, new layout
   * - tt
     - +0.06 % to +0.37 %
     - +0.06 % to +0.37 %
     - 136.8 mV
     - 136.8 mV
   * - tt_cold
     - +0.16 % to +0.43 %
     - +0.16 % to +0.43 %
     - 194.2 mV
     - 194.2 mV
   * - tt_hot
     - -0.56 % to +2.57 %
     - -0.56 % to +2.57 %
     - -34.7 mV
     - -34.7 mV
   * - ss_cold
     - -11.52 % to +1.24 %
     - -11.52 % to +1.24 %
     - -485.6 mV
     - -485.6 mV
   * - ss_room
     - -3.34 % to +0.85 %
     - -3.34 % to +0.85 %
     - -399.5 mV
     - -399.5 mV
   * - ss_hot
     - -9.95 % to +0.75 %
     - -9.95 % to +0.75 %
     - -360.0 mV
     - -360.0 mV
   * - ff_cold
     - -0.48 % to +0.31 %
     - -0.48 % to +0.31 %
     - 407.9 mV
     - 407.9 mV
   * - ff_room
     - -1.13 % to +0.28 %
     - -1.13 % to +0.28 %
     - 373.6 mV
     - 373.6 mV
   * - ff_hot
     - -3.03 % to +4.83 %
     - -3.03 % to +4.83 %
     - 272.7 mV
     - 272.7 mV
   * - tt, 40 samples
     - -3.16 % to +3.21 %
     - -3.55 % to +2.91 %
     -
     -

The 40 mismatch samples at tt now span -3.55 % to +2.91 %, against
-3.16 % to +3.21 % before. As the nominal figures agree, the difference lies in the
samples. The extracted netlist lists the devices in the order of the new placement, and
the fixed seeds then give each device another draw. ``make crossings`` on the new layout
gives the figures of the crossings table in section Results unchanged.

The tiler draws every design of three and three branches that the reader accepts. Those
that were tried have 1 to 41 fingers a branch. The test ``every_design_of_the_sweep_is_drawn_and_matches_its_floorplan``
draws 13 such designs, small, odd, unequal, with one branch of one finger, at Q3 to Q2
ratios of 0.5, 1 and 2, and at 40 fingers in every branch. DRC, LVS and LEF of those 13
designs and of 47 more, 40 drawn at random with seed 20261223 and 7 edge cases, passed in
runs of ``signoff run signoff/core.toml --only drc,lvs,lef`` on copies of the repository,
made outside the repository and not kept. The 40 random designs drew gate shares of 38.3 %
to 48.9 %, and 40 fingers in every branch 50.6 %.

Results
-------

The figures below come from ``signoff run signoff/core.toml`` on the demonstrator, with the
gain bench on the netlist that Magic extracted from the layout. The demonstrator uses the
study's 2 um by 10 um finger at ratio 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - pcma bounding box
     - 143.7 um by 37.7 um, 5,414 um2, with 2,000 um2 of unit-finger gate
     - 3,300 um2 budget
   * - gain error at tt
     - +0.06 % to +0.37 %
     - -5 % to 5 %
   * - gain error, worst corner
     - -11.52 % at ss_cold, state ``100001`` at 5 uA
     - -5 % to 5 %
   * - gain error at ss_hot
     - down to -9.95 %, state ``100001`` at 5 uA
     - -5 % to 5 %
   * - gain error at the other seven corners
     - -3.03 % to +4.83 %, the greatest at ff_hot in state ``001100`` at 200 nA, with
       an ideal source, but at tt_hot and ss_room states ``100001`` and ``100011`` reach
       5 uA only with INJCT above VDD (``core:spec:injct_headroom``)
     - -5 % to 5 %
   * - gain error, 40 mismatch samples at tt
     - -3.55 % to +2.91 %, none of 1200 values outside
     - -5 % to 5 %
   * - VDD minus INJCT, least
     - -485.6 mV at ss_cold, state ``100011`` at 5 uA, 17 of 270 values under 100 mV
     - 100 mV at least

All four gain misses are in states ``100001`` and ``100011`` at 5 uA. Their two input
fingers carry 2.5 uA each, over the 1.33 uA upper end of the chosen finger, and INJCT
then sits above VDD at tt_hot and at the three ss corners. An ideal injection source goes
on pushing there, where a real injecting half cannot, so the headroom row and not the gain
row is the true verdict. States ``010010``, ``010001`` and ``010011`` keep their gain at
5 uA but leave 41 mV to 78 mV of headroom at the ss corners, with 1.67 uA per input
finger. A state with ten input fingers carries 20 nA per finger at 200 nA, near the
finger's lower end of 17.8 nA, which is why state ``001100`` errs by +4.83 % at ff_hot.
The demonstrator keeps the published widths, which need 125 to 1 of one finger, so these
misses stay until the sizer's design replaces it in sign-off.

The regulated drain removed the hot-corner losses of the first PCMA, the demonstrator of
commit 59054a1 with 2 um by 5 um fingers and Q4 diodes. At that commit, ``make views``
and then ``signoff run signoff/core.toml`` on the extracted netlist gave a worst error
of +167.3 % at ff_hot in state ``001100`` at 200 nA, and -6.62 % to +5.33 % over the 40
mismatch samples at tt, with 4 of 1,200 values outside. The larger fingers brought the
mismatch samples within the limit.

``bash benches/crossings.sh build`` runs the gain bench once on the extracted netlist at the
crossings, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain error
     - VDD minus INJCT, least
   * - ss, -40 C, 1.08 V
     - -11.52 % to +1.24 %, 2 values outside
     - -485.6 mV, 5 values under 100 mV
   * - ff, 125 C, 1.08 V
     - -2.72 % to +8.05 %, missed in state ``001100`` at 200 nA
     - 26.0 mV, states ``100001`` and ``100011`` at 5 uA
   * - sf, 27 C, 1.2 V
     - +0.15 % to +0.43 %
     - 60.7 mV, states ``100001`` and ``100011`` at 5 uA
   * - fs, 27 C, 1.2 V
     - -0.13 % to +0.34 %
     - 198.4 mV

At ff, 125 C and 1.08 V the ten-finger state misses at 200 nA, as the study's crossing
range of 31.6 nA to 1.54 uA per finger predicts for 20 nA per finger.

Finger study
------------

The finger study measures how far one Wilson mirror of unit fingers reaches over the
nine corners with its branch circuit in place, tries the remedies for the hot corners,
and writes the per-finger table that the sizer and the picker read. It runs outside CI.
You start it with ``make finger-study`` and copy its results into ``designs/finger/``
with ``make commit-finger``. The chosen candidate also runs at the band edges of the
design, so that its table and its mismatch constants hold every temperature that the
sizer reads (section Band edges below).

The bench
~~~~~~~~~

The bench ``benches/finger/finger.sp`` instantiates one circuit variant from
``benches/finger/variants/``. Every variant is a cell ``finger`` with input branches A
of 4 and B of 8 unit fingers and output branches A of 4 and B of 8, so that selecting
the A branches gives gain 1 with 8 unselected fingers on either side. The bench prints
the floor, which is the current sunk with nothing injected, for three states. It then
sweeps the injection from 1 pA to 10 uA per input finger at 16 points a decade, first
in state A/A and then in state AB/AB with every branch selected, with BIAS at VREF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - error
     - current sunk per output finger over current injected per input finger, minus 1
   * - headroom
     - VDD minus INJCT, which the specification holds to 100 mV at least
   * - range
     - the longest run of sweep points at which both states keep the error within the
       limit and the headroom at every corner, for the specification's 5 % and for
       3.5 %, which leaves margin
   * - inputs
     - the selected input finger counts k for which a state from 200 nA to 5 uA keeps
       200 nA / k to 5 uA / k per finger inside the range, and the largest input gate
       area that such a state has
   * - edge
     - at the sweep point just outside the range, the corner and state with the worst
       error, or with the least headroom where no error breaks the limit, and the
       drain of Q1 minus the drain of Q2 there

A point counts only when both states pass. The floor of the mirror pushes the error up
at ff_hot and low current while the switches of unselected input branches pull it
down, so a single state with unselected fingers can look good where the mirror alone
is not (design review, row 23).

``benches/finger/candidates`` lists every candidate as a variant, a unit finger width
and length in um, and the ratio of Q3 to Q2 and of Q4 to Q1 fingers. The runner
``benches/finger/study.sh`` writes ``build/finger/points.csv``. ``dubiq finger`` reads
it and writes ``ranges.csv``, ``floors.csv`` and the per-finger table of the candidate
that the line ``chosen`` names. The runner writes the chosen candidate's points at the
band edges into ``build/finger/edge_points.csv``, and ``dubiq finger --edges`` puts them
into the per-finger table after the nine corners. ``benches/finger/leak.sh`` runs
``benches/finger/leak.sp``, which sweeps INJCT from 0 V to VDD - 0.1 V with every branch
unselected, on 2 um by 5 um fingers at ratio 1, into ``build/finger/leak.csv``.

The runner also simulates the chosen candidate in state A/A with 40 mismatch samples,
seeds 1 to 40, at each of tt, ss_cold and ff_hot and at the two band edges of each.
Each corner takes the mismatch library of its process and its own temperature and
supply, as the next table shows. A band edge takes the library and supply of its
corner at its own temperature.
``dubiq finger`` writes the spread to ``mismatch.csv``, one block of rows for each
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Library of ``cornerMOSlv.lib``
     - Temperature
     - VDD
   * - tt
     - ``mos_tt_mismatch``
     - 27 C
     - 1.2 V
   * - ss_cold
     - ``mos_ss_mismatch``
     - -40 C
     - 1.08 V
   * - ff_hot
     - ``mos_ff_mismatch``
     - 125 C
     - 1.32 V

Attempts
~~~~~~~~

Each row below is one circuit variant with its widest candidate within 5 %, except the
first two, which show the 2 um by 5 um finger of the first PCMA. The figures come from
``make finger-study`` on ``benches/finger/candidates``, and every candidate is in
``designs/finger/ranges.csv``.

.. list-table::
   :header-rows: 1

   * - Variant
     - Change
     - Best finger
     - Range within 5 %
     - Within 3.5 %
     - What limits it
   * - ``plain``
     - four-transistor Wilson, branches B behind ideal switches
     - 2 um by 5 um, ratio 1
     - 100 nA to 2.74 uA, 27 to 1
     - 20.5 to 1
     - ff_hot AB/AB +5.35 % at 86.6 nA, with Q1's drain 11.3 mV under Q2's, and 43 mV
       of headroom at ss_hot at 3.16 uA
   * - ``switched``
     - branch circuit of the first PCMA
     - 2 um by 5 um, ratio 1
     - 178 nA to 2.37 uA, 13.3 to 1
     - 8.7 to 1
     - ff_hot A/A +5.57 % at 154 nA, with 4.2 nA to 9.5 nA into BIAS from each
       unselected output finger
   * - ``reverse_*``, attempt 1
     - nine ways of reverse-biasing unselected branches
     - ``reverse_stack_output``, 2 um by 5 um, ratio 1
     - 86.6 nA to 2.37 uA, 27.4 to 1
     - 23.7 to 1
     - ff_hot AB/AB +5.19 %, the mirror's own drain error
   * - ``shifted``, attempt 2
     - Q3 and Q4 gates one difference of two gate voltages under INJCT, ideal bias
     - 2 um by 5 um, ratio 1
     - 86.6 nA to 2.05 uA, 23.7 to 1
     - 20.5 to 1
     - at ff_hot the shifting devices run at a few tens of mV of gate voltage, so the
       diode of the shift is itself under saturation and the shift collapses
   * - ``regulated_plain``, attempt 3
     - Q1's drain held at Q2's by an amplifier on one common Q4, ideal branch switches
     - 4 um by 2 um, ratio 1
     - 100 nA to 10 uA, 100 to 1 (the sweep ends at 10 uA)
     - 48.7 to 1
     - ff_hot AB/AB +5.39 % at 86.6 nA, with Q1's drain 2.9 mV under Q2's
   * - ``regulated_plain_gain``
     - attempt 3 with the longer amplifier of attempt 6
     - 2 um by 5 um, ratio 1
     - 23.7 nA to 2.74 uA, 115 to 1
     - 56.2 to 1
     - ff_hot AB/AB +7.51 % at 20.5 nA, and A/A -3.52 % at 42.2 nA within 3.5 %
   * - ``regulated_reverse``, attempt 4
     - attempt 3 with the first PCMA's inputs and reverse-biased outputs
     - 2 um by 2 um, ratio 0.5
     - 75 nA to 2.74 uA, 36.5 to 1
     - 23.7 to 1
     - amplifier offset in AB/AB, input switch leakage in A/A
   * - ``regulated_short``, attempt 5
     - attempts 3 and 4 with minimum-length Q3 and Q4
     - ``regulated_short_reverse``, 4 um by 10 um, ratio 1
     - 86.6 nA to 2.37 uA, 27.4 to 1
     - 17.8 to 1
     - worse than the long cascodes at both ends
   * - ``regulated_gain``, attempt 6
     - attempt 4 with a 4 um long amplifier pair, 10 um long loads, one 1 um input
       switch finger for each input branch, and a 0.505 pF MIM capacitor from the
       amplifier output to INJCT
     - 2 um by 5 um, ratio 2
     - 31.6 nA to 3.16 uA, 100 to 1, 2 to 6 inputs, 60 um2
     - 64.9 to 1, and 75 to 1 on 2 um by 10 um at ratio 2
     - ff_hot AB/AB +11.03 % at 27.4 nA, where Q4 leaves saturation, and INJCT above
       VDD at ss_cold at 3.65 uA

On the plain Wilson no width, length or ratio from 0.25 to 2 gets past 31.6 to 1 (plain,
2 um by 5 um, ratio 2), and only three of its 32 candidates allow any selected input
count at all. At ff_hot an lv nMOS at zero gate voltage already conducts 8 nA to 18 nA
per um, so at low current per finger Q1 and Q2 run at 30 mV to 50 mV of drain voltage,
where 3 mV of drain offset is worth 8 % of gain. A Q3 and Q4 of higher density does not
help, because Q1 and Q2 stay there. Only holding the two drains equal does, which is
what the regulated variants do.

The regulated variants drop the per-branch Q4 diodes. One Q4 group runs from INJCT to a
common node C on which every input branch's switch sits, and a single-stage amplifier
drives its gate so that C equals the gate line, which is the drain of every selected
Q2. The amplifier is a pMOS pair with an nMOS mirror load, and its tail is a replica of
one Q1 finger mirrored from VDD, so it follows the injection and is off with nothing
injected.

The amplifier makes a second loop around the Wilson loop, and the DC sweeps cannot show
whether the two are stable. A review of the proposed circuit found that attempt 6
without a capacitor oscillates when INJCT is fed by an ideal source (design review,
row 28). Attempt 6 therefore has a MIM capacitor of 0.505 pF from the amplifier output
to INJCT, which splits the poles and is open at DC, so its DC figures are unchanged.
``benches/finger/step.sh`` runs the chosen candidate at the nine corners, in both
states, at 50 nA, 200 nA and 1 uA per finger, once as a 10 % step of the injection and
once as a start from zero, with INJCT fed by an ideal source and nothing else on it.
``designs/finger/step.csv`` holds the least and greatest current sunk from 15 us to
20 us after the step up and from 17 us to 22 us after the step back. The bench
integrates with Gear. Its first run, ``bash benches/finger/step.sh build`` at commit
90d2e94, integrated with ngspice's default trapezoidal method, and
``designs/finger/step.csv`` of that commit holds it. There nine of the 54 starts from
zero kept up to 1.57 % of swing in those windows (ss_cold, AB/AB, 1 uA per finger) and
the sink swung by up to 197 nA around zero after the injection stopped, but that swing
alternated at the step limit and is an artefact of the method (design review, row 45).
With Gear, every step and every start from zero of ``bash benches/finger/step.sh build``
is flat in both windows, the greatest spread being 0.19 nA at ss_hot after the injection
stops, where the sink falls to the floor.

Unselected branches
~~~~~~~~~~~~~~~~~~~

``make finger-study`` writes the leakage per unselected finger into
``build/finger/leak.csv``. The table gives it at ff_hot, the worst corner, in nA. A
positive current flows from the INJCT or BIAS source into the mirror.

.. list-table::
   :header-rows: 1

   * - Variant
     - Out of INJCT at 0.05 V
     - at 0.2 V
     - at 0.8 V
     - Into BIAS at 0.05 V to 0.8 V
   * - ``switched``
     - 2.31
     - 3.98
     - 6.70
     - 4.22 to 9.54
   * - ``reverse_gate_output``
     - 2.43
     - 4.16
     - 6.98
     - 0.0028
   * - ``regulated_gain``
     - 0.34
     - 0.53
     - 0.66
     - 0.0028

``designs/finger/leak.csv`` holds the nine corners at INJCT of 0.05 V, 0.2 V and
0.8 V. At 0.2 V, in nA per unselected finger:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``switched`` out of INJCT
     - into BIAS
     - ``reverse_gate_output`` into BIAS
     - ``regulated_gain`` out of INJCT
     - into BIAS
   * - tt
     - 0.0181
     - 0.0218
     - 0.000181
     - 0.00147
     - 0.000181
   * - tt_cold
     - 0.00028
     - 0.000388
     - 8.67e-05
     - -0.679
     - 8.67e-05
   * - tt_hot
     - 1.1
     - 1.43
     - 0.00119
     - 0.11
     - 0.00119
   * - ss_cold
     - 4.45e-07
     - 1.59e-05
     - 2.01e-05
     - -0.114
     - 2.01e-05
   * - ss_room
     - 0.00101
     - 0.00125
     - 4.28e-05
     - 6.04e-05
     - 4.28e-05
   * - ss_hot
     - 0.159
     - 0.195
     - 0.00081
     - -0.00948
     - 0.00081
   * - ff_cold
     - 0.00285
     - 0.00374
     - 0.000373
     - -3.13
     - 0.000373
   * - ff_room
     - 0.106
     - 0.135
     - 0.000775
     - 0.0112
     - 0.000775
   * - ff_hot
     - 3.98
     - 5.61
     - 0.00277
     - 0.526
     - 0.00277

With every branch unselected, no Q2 holds the gate line, and the drain amplifier of the
regulated variants works outside its range, so their current at INJCT is not the
branch leakage alone. Two runs of ``bash benches/finger/leak.sh build``, the leakage
run of ``make finger-study``, show it for ``regulated_gain`` at ss_room and 0.2 V. The
run before the Miller capacitor, at commit e75b045, gave -0.159 nA, and the run after
it, at commit 90d2e94, gave +0.00006 nA, although the capacitor is open at DC. The
committed ``designs/finger/leak.csv`` is the second run. ``regulated_gain`` gives a
negative current out of INJCT at the cold corners, down to -3.13 nA at ff_cold, and this
run does not separate its sources. No state of the mirror has every branch unselected,
so for the regulated variants the sweeps of ``finger.sp`` are the figures that count.

Output branches can be reverse-biased. An unselected Q3 with its gates steered to VSS
and its source pulled to VDD is reverse-biased by BIAS whatever INJCT is, and passes
2.8 pA per finger at ff_hot. Pulling only the Q3 source up lets Q3 conduct from VDD
into BIAS once INJCT nears BIAS. Input branches cannot be reverse-biased, because
INJCT and C sit at a few tens of mV at ff_hot and low current, and any pull-up on an
input branch pushes more into INJCT than the plain switch takes out (design review,
rows 24 and 25). The regulated variants take less, because their input switch is one
1 um finger for each branch.

Chosen finger
~~~~~~~~~~~~~

The chosen finger is ``regulated_gain_2x10_r1``, 2 um by 10 um at ratio 1. Ratio 2 spans
more but doubles the Q3 gate area. Its per-finger table
``designs/finger/regulated_gain_2x10_r1.csv`` gives, for every corner and band edge and
both states, the current sunk per output finger and INJCT against the current per input
finger from 1 pA to 10 uA. ``designs/finger/mismatch.csv`` gives the spread of its 40
samples at each of tt, ss_cold and ff_hot and at their band edges. The sweep starts at
1 pA because the circuit under test injects picoamperes at ss_cold, and the sizer never
extrapolates below the table. The points under 10 nA fall outside every range and leave
the ranges as they were.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - range within 5 %
     - 17.8 nA to 1.33 uA per finger, 75 to 1, 4 to 11 selected inputs, up to 220 um2
   * - range within 3.5 %
     - 23.7 nA to 1.33 uA per finger, 56 to 1, 4 to 8 selected inputs, up to 160 um2
   * - low edge
     - ff_hot AB/AB, +5.83 % at 15.4 nA, Q1's drain 5.5 mV under Q2's
   * - high edge
     - ss_hot AB/AB, 84 mV of headroom at 1.54 uA
   * - floor, state A/A (4 output fingers)
     - 0.40 nA at tt, 28.8 nA at ff_hot
   * - gain sigma of the 40 samples at tt, state A/A
     - 2.02 % at 10 nA, 1.50 % at 100 nA, 0.75 % at 1 uA per finger
   * - c = sigma^2 / (1 / A_in + 1 / A_out)
     - 164 %2 um2 at 10 nA, 90 at 100 nA, 23 at 1 uA, with A_in = A_out = 80 um2
   * - range at the crossings (``FINGER_CORNERS=benches/finger/crossings``)
     - 31.6 nA to 1.54 uA, 48.7 to 1, low edge ff at 125 C and 1.08 V

This finger meets both the range of a state and the gate area that the mismatch bound
asks for, about 122 um2 of input at gain 1.33, which no finger of the plain Wilson does.
The intersection with the crossings, 31.6 nA to 1.33 uA, still allows 4 to 6 selected
inputs. The measured c, 164 %2 um2 at 10 nA, is above the 100 %2 um2 that the mismatch
budget assumes (*dubiq architecture*, section Mismatch budget), because it holds the
amplifier's own mismatch as well. The sizer must take c from this table at each
state's current per finger.

The aim of 125 to 1, which would let the published widths of the demonstrator pass, is
not reached. The best figures with the branch circuit in place are 100 to 1 within 5 %
(``regulated_gain_2x5_r2``) and 75 to 1 within 3.5 % (``regulated_gain_2x10_r2``). At the low end at ff_hot, Q4 leaves saturation and the
amplifier loses its loop gain (design review, rows 26 and 29). The next attempts keep
INJCT above C by about 4 kT/q there, or regulate only by raising C beside a Q4 diode.
The demonstrator therefore stays the reference, and sign-off moves to the sizer's design
once the sizer writes one (*dubiq architecture*, section Two designs).

The review of the proposed circuit also found what this bench does not cover, and each
item is a row of the design review. States with few output fingers err at ff_hot
through the gate line, +14.6 % in state 4/1 at 200 nA (row 30). The amplifier's own
mismatch costs about 1 % of gain per mV at ff_hot, which the tt samples cannot see
(row 31). Four selected inputs of this finger give a gain sigma of 1.315 % at tt, over
the budget's 1.2 % (row 32). The amplifier and its capacitor are not yet in the area
budget (row 33).

Mismatch at three corners
~~~~~~~~~~~~~~~~~~~~~~~~~

The samples at tt, ss_cold and ff_hot come from one run of ``make finger-study``,
copied into ``designs/finger/mismatch.csv`` with ``make commit-finger``. The table gives
c = sigma^2 / (1 / A_in + 1 / A_out) of the chosen finger in %2 um2, with A_in and A_out
of 80 um2, at the sweep point nearest to each current per finger.

.. list-table::
   :header-rows: 1

   * - Current per finger
     - tt
     - ss_cold
     - ff_hot
   * - 1 pA
     - 926468
     - 182
     - 1.26e9
   * - 10 pA
     - 9688
     - 698
     - 1.26e7
   * - 100 pA
     - 156
     - 302
     - 126958
   * - 1 nA
     - 206
     - 297
     - 1365
   * - 10 nA
     - 164
     - 266
     - 88
   * - 20.5 nA
     - 148
     - 237
     - 141
   * - 48.7 nA
     - 119
     - 187
     - 90
   * - 205 nA
     - 62
     - 94
     - 37

From 10 nA to 205 nA, ss_cold gives the largest c at every listed current and ff_hot
the smallest, so the gain sigma at ss_cold is 1.23 to 1.27 times the one that the tt
samples give. At lower currents the floor outweighs the injection, with a mean error
of +644 % or more at ff_hot up to 1 nA and of +23 % or more at tt up to 100 pA, so c
there gives the spread of the floor and not of the gain.

Band edges
~~~~~~~~~~

The sizer never extrapolates in temperature, and it judges every word over the band of
its test temperature, as the picker will (*dubiq architecture*, section Gain window of a vector).
The runner therefore runs the chosen candidate at the 18 band edges that
``dubiq corners DESIGN --band-edges`` prints, 5 C either side of each corner, and its 40 mismatch
samples at the band edges of tt, ss_cold and ff_hot. The band edges go into
``edge_points.csv`` and not into ``points.csv``, so ``ranges.csv`` and ``floors.csv``
stay judged on the nine corners of the specification, where the candidates are compared.
``dubiq finger`` refuses an edge points file that holds another candidate, a candidate
of other sizes, other states or currents than the points file sweeps, or a corner of the
points file.

You run it with

.. code-block:: console

   JOBS=3 bash benches/finger/study.sh benches/finger/candidates build/fingerband designs/demonstrator.toml

which ran 1,458 decks in 47 minutes (2,824 s) on a machine that other simulations
shared, one ngspice thread a run. The committed ranges, floors, per-finger table and
mismatch spread come from this run. Its ranges and floors, and the rows of the table and
of the mismatch spread at the nine corners, equal those of the run before it.
``designs/finger/step.csv`` and ``designs/finger/leak.csv`` were not rerun. The next
table gives the range at each band edge from the per-finger table, first for the gain of
state A/A alone and then for both states with 100 mV of headroom, the rule of a range at
a single corner.

.. list-table::
   :header-rows: 1

   * - Band edge
     - Temperature
     - A/A within 5 %
     - A/A and AB/AB within 5 %, 100 mV of headroom
   * - tt_lower
     - 22 C
     - 866 pA to 3.65 uA, 4,220 to 1
     - 866 pA to 2.37 uA, 2,740 to 1
   * - tt_upper
     - 32 C
     - 1 nA to 3.65 uA, 3,650 to 1
     - 1 nA to 2.37 uA, 2,370 to 1
   * - tt_cold_lower
     - -45 C
     - 487 pA to 4.22 uA, 8,660 to 1
     - 487 pA to 2.74 uA, 5,620 to 1
   * - tt_cold_upper
     - -35 C
     - 562 pA to 4.22 uA, 7,500 to 1
     - 562 pA to 2.74 uA, 4,870 to 1
   * - tt_hot_lower
     - 120 C
     - 5.62 nA to 2.74 uA, 487 to 1
     - 8.66 nA to 2.05 uA, 237 to 1
   * - tt_hot_upper
     - 130 C
     - 6.49 nA to 2.74 uA, 422 to 1
     - 11.5 nA to 2.05 uA, 178 to 1
   * - ss_cold_lower
     - -45 C
     - 64.9 pA to 2.05 uA, 31,600 to 1
     - 64.9 pA to 1.54 uA, 23,700 to 1
   * - ss_cold_upper
     - -35 C
     - 75 pA to 2.05 uA, 27,400 to 1
     - 75 pA to 1.54 uA, 20,500 to 1
   * - ss_room_lower
     - 22 C
     - 133 pA to 2.37 uA, 17,800 to 1
     - 133 pA to 1.54 uA, 11,500 to 1
   * - ss_room_upper
     - 32 C
     - 154 pA to 2.37 uA, 15,400 to 1
     - 154 pA to 1.54 uA, 10,000 to 1
   * - ss_hot_lower
     - 120 C
     - 2.37 nA to 2.37 uA, 1,000 to 1
     - 3.65 nA to 1.33 uA, 365 to 1
   * - ss_hot_upper
     - 130 C
     - 5.62 nA to 2.37 uA, 422 to 1
     - 5.62 nA to 1.33 uA, 237 to 1
   * - ff_cold_lower
     - -45 C
     - 3.65 nA to 5.62 uA, 1,540 to 1
     - 3.65 nA to 4.22 uA, 1,150 to 1
   * - ff_cold_upper
     - -35 C
     - 3.65 nA to 5.62 uA, 1,540 to 1
     - 3.65 nA to 4.22 uA, 1,150 to 1
   * - ff_room_lower
     - 22 C
     - 6.49 nA to 4.22 uA, 649 to 1
     - 6.49 nA to 3.65 uA, 562 to 1
   * - ff_room_upper
     - 32 C
     - 6.49 nA to 4.22 uA, 649 to 1
     - 6.49 nA to 3.16 uA, 487 to 1
   * - ff_hot_lower
     - 120 C
     - 10 nA to 3.16 uA, 316 to 1
     - 15.4 nA to 2.74 uA, 178 to 1
   * - ff_hot_upper
     - 130 C
     - 13.3 nA to 3.16 uA, 237 to 1
     - 20.5 nA to 2.74 uA, 133 to 1

The hot band edges set the low end. At ff_hot the same rule gives 17.8 nA, so the upper
edge at 130 C raises it to 20.5 nA and the lower edge at 120 C lowers it to 15.4 nA.
Judged over all 18 band edges in the same way as the nine corners,
``dubiq finger build/fingerband/finger/edge_points.csv`` with ``--out`` set to a scratch folder gives
20.5 nA to 1.33 uA, 65 to 1 and 4 to 9 selected inputs within 5 %, with the low edge at
ff_hot_upper in AB/AB (+5.92 % at 17.8 nA). The nine corners give 17.8 nA to 1.33 uA, 75
to 1 and 4 to 11 selected inputs (section Chosen finger).

The next table gives the gain sigma of the 40 samples in state A/A and c in %2 um2,
with A_in and A_out of 80 um2, at 205 nA, the sweep point nearest to 200 nA per finger.

.. list-table::
   :header-rows: 1

   * - Corner or band edge
     - Temperature
     - Gain sigma
     - c
   * - tt_lower
     - 22 C
     - 1.267 %
     - 64.2
   * - tt
     - 27 C
     - 1.247 %
     - 62.2
   * - tt_upper
     - 32 C
     - 1.229 %
     - 60.4
   * - ss_cold_lower
     - -45 C
     - 1.559 %
     - 97.3
   * - ss_cold
     - -40 C
     - 1.534 %
     - 94.1
   * - ss_cold_upper
     - -35 C
     - 1.509 %
     - 91.1
   * - ff_hot_lower
     - 120 C
     - 0.967 %
     - 37.4
   * - ff_hot
     - 125 C
     - 0.958 %
     - 36.7
   * - ff_hot_upper
     - 130 C
     - 0.951 %
     - 36.2

c falls as the temperature rises within each band, by about 6 % from the lower edge to
the upper edge at tt and ss_cold and by 3 % at ff_hot. The largest, 97.3 %2 um2 at ss_cold_lower,
is 3 % above the 94.1 %2 um2 of ss_cold.

Checks of the study
~~~~~~~~~~~~~~~~~~~

``benches/finger/second.sp`` is a second simulation of one point, a plain Wilson of
four 2 um by 5 um fingers a side written with kit devices alone. Run with
``benches/run_corner.sh benches/finger/second.sp /dev/null build/runs/second ff 125 1.32``,
it gives +21.821 % at 31.623 nA per finger and a floor of 48.171 nA, where the study
gives +21.815 % and 48.172 nA for ``plain_2x5_r1`` at ff_hot in state A/A. At tt the two
give +0.442 % and +0.395 %. The study reproduces the earlier plain Wilson figures of
2 um by 5 um, 100 nA to 2.7 uA within 5 % and 133 nA to 2.7 uA within 3.5 %.

In deep weak inversion the current of each side varies by the kit's threshold sigma of
3.9 mV um over n kT/q, 1.3 times 25.8 mV at 27 C, which is 11.6 % for 1 um2. The gain
of two sides then has c = 11.6^2 = 136 %2 um2. The samples give 164 %2 um2 at 10 nA,
with the amplifier's mismatch on top.
