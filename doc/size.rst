Sizer
=====

``dubiq size`` chooses the finger counts of the pcma's input and output branches from
the background currents of the circuit under test. A case is one vector with one tested
half. The sizer gives every case a word for each test temperature, counts the cases and
corners that the words detect, and keeps the design that detects most within the
pcma's area budget of 3,300 um2, measured on the box that the tiler draws. It writes
a design file that ``dubiq compile`` reads, and a words file beside it.

On the demonstrator's currents no usable design fits the budget today, so the sizer
stops and names the least box. The section Result on the demonstrator gives the
figures and the cause.

Running the sizer
-----------------

.. code-block:: sh

   target/release/dubiq size designs/currents/demonstrator.csv designs/demonstrator.toml \
       --finger designs/finger/regulated_gain_2x10_r1.csv --tolerance 0.1 \
       --rules rules/sg13g2.toml --out build/size/sized.toml

``make size`` runs the same command and keeps what it prints in
``build/size/report.txt``. It fails when the sizer fails, and the report is kept all the
same. ``make commit-size`` copies the report to ``designs/size/demonstrator.txt``, and
the sized design and its words file beside it when the sizer wrote them.

.. list-table::
   :header-rows: 1

   * - Input
     - What the sizer takes from it
   * - currents file
     - each half's tested current at VREF, its injecting curve, and its background at
       0 V alone (guide *Circuit under test and switches*)
   * - design file
     - the unit finger, VREF, the corners with their temperatures, the band of each test
       temperature, the number of input and output branches, and every other cell, which
       the sized design keeps
   * - ``--finger`` per-finger table
     - INJCT and the current sunk per output finger against the current per input
       finger at every corner and band edge, states A/A and AB/AB of the finger study,
       1 pA to 10 uA
   * - ``ranges.csv`` beside it
     - the finger's range within the specification's 5 %, its size and its ratio of Q3
       to Q2 and Q4 to Q1
   * - ``mismatch.csv`` beside it
     - the mismatch constant c against the current per finger at each sampled corner
       (tt, ss_cold and ff_hot) and at their band edges
   * - ``--tolerance``
     - the ratio tolerance t of the windows, at least 0 and less than 1
   * - ``--rules``
     - the tiler's layout rules, by default the nearest ``rules/sg13g2.toml`` above the
       design file

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - What it limits
   * - ``--out``
     - ``build/size/sized.toml``
     - the design file; the words file is the same name ending in ``.words.csv``
   * - ``--most-fingers``
     - what the tiler's lower bound of the box allows within the budget
     - Q1 and Q2 fingers of a design, at least one a branch
   * - ``--most-branch-fingers``
     - 40
     - Q1 or Q2 fingers of one branch, at least 1

The sizer refuses, with the file and line, a finger whose size differs from the
design's, a candidate with no range or with two, a table without a corner or band edge
of the design, a mismatch file without samples at a temperature of the design's corners
and band edges, a
duplicate row of the per-finger table or of the mismatch file (naming both lines), a
file whose last line has no newline, and any missing, garbled or non-finite value. It
refuses an ``--out`` whose design or words file is one of its inputs.

A case is written as eight bits and the tested half, for example
``00001100 right tested``. The first four bits are the inputs A, B, C and D of the
left half, the last four those of the right half.

Windows
-------

A state with k selected input fingers and o selected output fingers sinks S from the
tested half. The injection is the fixed point I = I_L(V_in(I / k)), where I_L is the
injecting half's curve and V_in the per-finger table's INJCT. The sizer solves it on the
INJCT of both table states, A/A with unselected neighbours and AB/AB with every finger
selected, and bounds S over both. It takes the injecting half as drawing nothing where
V_in would lie above VDD, and otherwise never extrapolates. Inside 200 nA to 5 uA, S is
o / k times the injection. Outside, S lies between o times the AB/AB sink per output
finger and o times the A/A sink, both at I / k.

.. list-table::
   :header-rows: 1

   * - Condition
     - Inequality
     - Where it must hold
   * - no false flag
     - least S (1 - e) > I_test(VREF - 10 mV) (1 + t)
     - every corner of the word's test temperature
   * - detection
     - greatest S (1 + e) < (I_test + I_def)(VREF + 10 mV) (1 - t)
     - each corner on its own

The 10 mV on either side of VREF is the specification's comparator offset. The defect
draws the half's background alone at 0 V and falls linearly to zero at VDD. Inside the
gain range e is the specification's 0.05. Below 200 nA e is the larger of 0.05 and
three times the gain sigma of the state at its current per finger, with c from the
samples of the corner of the same temperature (tt for 27 C, ss_cold for -40 C, ff_hot
for 125 C), and at a band edge from the samples of the sampled corner's band edge at
that temperature, such as tt_lower for 22 C.

Usable states
-------------

A state may be used only when its k keeps 200 nA / k to 5 uA / k per finger inside the
finger's range and its gain sigma, the square root of c (1 / A_in + 1 / A_out), is
1.2 % or less. For this bound c is the largest of the three sampled corners at
200 nA / k, because the gain rows start at 200 nA. Their band edges are left out,
because the bound keeps the Monte Carlo gain row, which is judged at the corners. With
them, the larger c of ss_cold_lower at -45 C would set the bound (design review,
row 99). A state with k inputs in a design of
N fingers has at most N - k outputs.

Words and coverage
------------------

A test program knows the temperature at which it tests, but the die is never exactly
at it. Each test temperature therefore has a band, 5 C either side unless the design
file names another half-width in a ``[[band]]`` table, and every word must keep no
false flag over the whole band (*dubiq architecture*, section Gain window of a vector).
The design file derives two band edges from each corner, the corner's process and
supply at the centre less and plus the half-width, named with ``_lower`` and
``_upper``. The demonstrator has 18, such as ``tt_lower`` at 22 C and
``ss_cold_upper`` at -35 C. They are characterisation corners of the design, not
sign-off corners, and ``dubiq corners DESIGN`` lists them. The reader refuses a
half-width that is negative or not finite, a band of a temperature that no corner has,
a second band of one temperature, bands that overlap or touch, and an edge whose name
is a corner's. The currents file and the per-finger table must hold every band edge,
and the mismatch file a sampled corner at every band-edge temperature of the sampled
corners.

For each case and test temperature the sizer takes, among the design's usable states
that keep no false flag at every corner of that temperature and at its band edges, the
first in word order that detects at the most corners of it. Detection is judged at the
corners alone, never at a band edge. Coverage is the number of cases and corners that
these words detect, summed over the design's corners. Where no usable state is safe,
the case still gets a word, the state whose least sink over what no false flag needs
is greatest over the temperature's corners and band edges, and it counts as a
predicted false flag. The published method, one word safe at all nine corners and 18
band edges, is computed and printed beside it. The report gives both policies once
more with the band edges left out, so that you see what the bands cost.

Every case and corner that a word does not detect gets one reason, tried in this
order.

.. list-table::
   :header-rows: 1

   * - Key
     - Reason
   * - zero
     - the tested half and its defect draw nothing above zero
   * - below
     - the injection lies below the least current of the per-finger table for every
       usable state
   * - band
     - a usable state that is safe at every corner of the word detects at this corner,
       but it false flags at a band edge of the word
   * - ratio
     - some usable state detects at this corner alone, but no state that is safe at
       every corner of the word detects here as well as where the word detects
   * - sink
     - a usable state's gain o / k times the injection keeps the window with its
       error e, but the state's sink from the per-finger table does not
   * - gain
     - the gain that the window needs lies outside the usable states

Objective and area
------------------

Among the designs whose box fits 3,300 um2, the sizer first takes the fewest
predicted false flags, then the greatest coverage, then the least box, then the
fewest Q1 to Q4 fingers, then the first in a fixed order. The order tries totals of Q1
and Q2 fingers from the least up, then the input fingers, then every sorted split of
each side. The same inputs therefore give the same design.

The box is the one that the tiler's floorplan draws, without writing GDS. Two lower
bounds only prune. The first takes the rows of the arrays, the switches and the
amplifier before routing, stacked at the spaces that hold whatever their tracks, and
the ring around them. The second is the lesser first bound of the two designs of a
total whose fingers sit all but one a branch in the first input or the first output
branch, and it sets how many fingers the search scores. Tests hold both under the
drawn box for every design of 6 to 12 fingers and for every 499th design of 13 to 42
fingers. The search scores every
design within that total, then draws designs in order of their score and stops at
the first score with a design inside the budget.

When no usable design fits, the sizer draws every usable design of the fewest fingers
that has any, prints what the least of them would cover, and stops with an error that
names its box. It also stops when no state is usable at all.

The report and the words file
-----------------------------

The report prints the fingers that the box allows, the outputs that each input count
needs for the sigma bound, the search's progress, the design with its box and gate
share, the bands, the coverage of each corner for both policies beside the ceiling of
every usable state within the same fingers, over the bands and again at the corners
alone, the predicted false flags of each, the missed cases of
each corner by reason, and every predicted false flag by name. The words file has one
row for each case and test temperature and one for each case under one word, with the
word (SEL1 first), whether it is a predicted false flag, and each corner's outcome.
Its words are those that hold over the bands.

Result on the demonstrator
--------------------------

``make size`` with tolerance 0.1 took 30 s on 8 cores, with the words judged at nine
corners and 18 band edges. Its report is ``designs/size/demonstrator.txt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - fingers that the bound allows within 3,300 um2
     - 41 Q1 and Q2 fingers
   * - outputs that the sigma bound needs
     - 37 for 11 inputs, 48 for 10, 81 for 9, none up to 120 for 4 to 8
   * - least usable design
     - inputs 1, 2, 8 and outputs 1, 6, 30, one usable state (11 inputs, 37 outputs)
   * - its box
     - 132.84 um by 36.38 um, 4,833 um2, gate share 39.7 %

No usable design fits, so the sizer writes no design and ``signoff/core.toml`` keeps
judging the demonstrator. The cause is the mismatch bound. At 18.2 nA per finger
(200 nA over 11 inputs) the ss_cold samples give c of about 243 %2 um2 against about
151 %2 um2 at tt (PCMA guide, section Finger study). With c from tt alone, 10 inputs
needed 11 outputs, and that design draws 3,159 um2.

Fewer branches do not help, because the one usable state needs 48 Q1 and Q2 fingers
whatever the branches. Three runs of ``dubiq size`` with the same inputs and tolerance
0.1 and the templates below give these least boxes.

.. list-table::
   :header-rows: 1

   * - Template
     - Least usable design
     - Box
     - Gate share
   * - ``designs/demonstrator.toml``, 3 and 3 branches
     - inputs 1, 2, 8, outputs 1, 6, 30
     - 4,833 um2
     - 39.7 %
   * - ``tests/cases/size/two_branches_a_side.toml``
     - inputs 1, 10, outputs 1, 36
     - 4,828 um2
     - 39.8 %
   * - ``tests/cases/size/one_branch_a_side.toml``
     - inputs 11, outputs 37
     - 4,661 um2
     - 41.2 %

The 96 unit fingers of Q1 to Q4 hold 1,920 um2 of gate, so they fit 3,300 um2 only
at a gate share of 58 % or more, against 41.2 % at best here and the 45 % target of the
denser array. With this finger and this bound the area budget is out of reach.

What the least usable design would cover, from the same report. The first two columns
hold the words safe over the bands, which the sizer keeps. The last two judge the
same policies at the corners alone, as the sizer did before the bands.

.. list-table::
   :header-rows: 1

   * - Corner
     - A word per test temperature, over the bands
     - One word, over the bands
     - A word per test temperature, corners alone
     - One word, corners alone
   * - tt
     - 2
     - 0
     - 8
     - 0
   * - tt_cold
     - 42
     - 34
     - 42
     - 34
   * - tt_hot
     - 32
     - 32
     - 32
     - 32
   * - ss_cold
     - 12
     - 8
     - 12
     - 8
   * - ss_room
     - 0
     - 0
     - 0
     - 0
   * - ss_hot
     - 0
     - 0
     - 0
     - 0
   * - ff_cold
     - 74
     - 50
     - 74
     - 50
   * - ff_room
     - 48
     - 32
     - 56
     - 32
   * - ff_hot
     - 86
     - 76
     - 92
     - 76
   * - nine corners, of 4,608
     - 296
     - 232
     - 316
     - 232
   * - predicted false flags
     - 230 cases and temperatures
     - 100 cases
     - 216 cases and temperatures
     - 100 cases

The bands cost this design 20 of 316 detected cases and corners with a word per test
temperature, all at 27 C and 125 C (tt, ff_room and ff_hot), and 14 more predicted
false flags. The report gives 14 misses the reason "band", 6 at tt and 8 at ff_room,
where a state safe at every corner of the temperature detects but false flags at a
band edge. One word for every corner costs nothing, because a word safe at all nine
corners already spans the temperatures, and the corners-alone figures are those of
the run before the bands. The ceiling of every usable state within the same 48
fingers is the same here, since the design has one usable state. On the stand-in of
``tests/size_run.rs`` below, with three usable states of 22 fingers, the run
``cargo test --release --test size_run sized_design_fits_its_box_and_uses_only_its_words -- --nocapture``
prints that the bands cost 20
of 714 with a word per temperature and 22 of 332 with one word, and the ceiling of
every usable state within 22 fingers loses 24 of 1,420 and 36 of 948.

Most misses are "gain". Its one usable state has a gain of 3.4, while most windows at
27 C lie under 1. The detection gap against the specification's detection row, which
asks for every case and corner, is 4,312 of 4,608 cases and corners for this design
with the words safe over the bands.

Before the model repairs of this version the sizer's model gave, with states of up to
46 outputs and no box, one word: tt 92, ss_cold 144, ff_hot 250 and 1,380 over nine
corners, and a word per temperature: 198, 220, 266 and 1,826. That run used the
sigma bound of the tt samples, an e of 0.05 below 200 nA and the A/A INJCT alone. It
was a program outside the repository on the sizer at the previous version, and it is
not kept. The same counts follow from the words of that model at the same states, so
the figures above differ by the repairs, not by the counting.

When a design fits, the sizer writes it. ``tests/size_run.rs`` shows this with the
tt constants standing for all three sampled corners and their band edges, a mismatch
file that the test writes from the committed one. With ``--most-fingers 22`` the sizer then scores 4,653
designs and chooses inputs 1, 1, 6 and outputs 1, 1, 12 in a box of 2,885 um2 within a
second, both before and with the bands. The same stand-in without the limit, run once
outside the repository's targets before the bands, scored 192,955 designs, drew 53,437 in 4 minutes on 8 cores, and chose inputs
1, 1, 4 and outputs 4, 4, 12 in a box of 3,072 um2, with 276 predicted false flags and
328 cases and corners detected. That stand-in is not the committed input, so neither
design is signed off.

The 18 cases that had no state free of false flags at ff_cold before (design review,
row 55) come from the mirror's low sink at ff_cold. There the chosen finger sinks 2 %
to 5 % of its injection from about 100 pA to 240 pA per input finger, because gate
tunnelling fills the Q2 node without passing Q3 (PCMA guide, section Finger study).
They are not caused by an injecting half that draws nothing.

Checks
------

``tests/size.rs``, ``tests/size_search.rs`` and ``tests/size_run.rs`` hold the sizer's tests. They build
fingers, cases and boxes in the test code. They check a window of one vector for both
tested halves with a state just past each edge, a coverage problem against an
enumeration of every finger count, both word policies on a case where they differ,
each rule of the objective in both orders, a budget just past a design's box, the stop
that names the least box, each miss reason, every refusal above, and the coverage of
one corner against a second count of the same model. Two tests draw every design of 6
to 12 fingers and a sample up to 42 fingers and hold both lower bounds under the box. A run on the demonstrator's
currents checks the written design, its box, its used states and its words file, and
a second run that stops removes them. A mismatch file with two sampled corners at one
temperature is refused. For the bands they check a case safe at its corner and unsafe
at its band edge, which both policies count as a predicted false flag with the reason
"band" and count safe at the corners alone, a band edge that never counts a detection,
the fallback word's least margin over the band with the least value at the edge and at
the corner and the states in both orders, a finger with tables and samples at the band
edges, one without a band edge's table and one without its samples, both refused, and
a sigma bound that takes tt's constant and not the larger one of its band edge.

Two cases are listed misses. The box that the stop names is the least of the
usable designs of the fewest fingers, not of every usable design. The lower bound of
a total falls from 6 to 7 fingers, far under the budget.

The tests in ``tests/size_simulation.rs`` compare the predicted sink with a
simulation of the demonstrator's pcma in state ``001100``, five output over ten input
fingers, at BIAS = VREF. At 50 nA and tt the sizer predicts 24.87 nA to 24.88 nA and
the pcma sinks 24.89 nA, inside the bounds widened by 10 %. At 850 pA and ff_cold it
predicts 9.6 pA to 18.7 pA and the pcma sinks 20.7 pA, because its 30 unselected output
fingers leak more into BIAS than the study's 8. That test is a listed miss (design
review, row 67).
