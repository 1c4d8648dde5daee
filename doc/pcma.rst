Programmable current-mirror amplifier
=====================================

The programmable current-mirror amplifier (PCMA) sinks a programmable multiple of the
injection current at INJCT from BIAS. It is a four-transistor Wilson mirror whose input
and output sides are split into branches of identical unit fingers. An activation word
selects a non-empty set of input branches and a non-empty set of output branches, and the
gain of that state is the number of selected Q2 fingers over the number of selected Q1
fingers. The circuit follows A Built-In I_DDQ Testing Circuit, section 2, with the improved
Wilson form and the switch placement described below.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - INJCT
     - input
     - injection current from the injecting half, into the drains of the Q4 diodes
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

Each input branch is a stack of Q4 diode fingers from INJCT, series nMOS switch fingers
driven by its select, and Q1 fingers to VSS. Each output branch is a stack of Q3 fingers
from BIAS with their gates on INJCT, series switch fingers, and Q2 diode fingers to VSS.
A transmission gate ties the gate of each branch's Q1 or Q2 fingers to the common gate
line GATE when the branch is selected, and a pull-down holds it at VSS when it is not.
Each branch has its own select inverter.

Q4 and Q3 run at one current density, and the switch of every branch has one finger for
each Q3 or Q4 finger, so the drain of Q1 and the drain of Q2 sit at the same voltage
whatever the state. The transmission gates carry no DC current. An unselected output
branch has its Q2 diode pulled to VSS and its switch off, so only the leakage of an off
stack reaches BIAS.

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
     - one series switch finger
   * - ``[steering]``
     - length and widths of the transmission gate, pull-down and select inverter
   * - ``[[input]]`` ``q1``, ``q4``
     - finger counts of one input branch, in the order SEL1, SEL2, SEL3
   * - ``[[output]]`` ``q2``, ``q3``
     - finger counts of one output branch, in the order SEL4, SEL5, SEL6
   * - ``[states]`` ``used``
     - activation words of the used states

An activation word is written SEL1 first. The word ``100011`` selects input branch 1
and output branches 2 and 3.

Running
-------

``make views`` writes ``build/pcma/pcma.spice``, ``build/pcma/pcma.gds``,
``build/pcma/pcma.lef`` and the gain bench ``build/benches/gain.sp``.
``dubiq states designs/demonstrator.toml`` lists all 49 states with their gains.
``signoff run signoff/core.toml`` runs DRC, LVS, extraction, the LEF check and the
gain rows on the extracted netlist.

Choice of VREF
--------------

VREF is the lowest BIAS at which the mirror's largest output current stays in saturation
at ss, -40 C and 1.08 V, with some margin. ``bash benches/vref_sweep.sh build`` sweeps BIAS
for state ``100011`` (gain 15) at 5 uA, which sinks 75 uA, on the schematic netlist. The
table gives the sunk current over the predicted one.

.. list-table::
   :header-rows: 1

   * - BIAS
     - ss_cold
     - ss_room
     - tt
     - ff_hot
   * - 0.45 V
     - 0.810
     - 0.902
     - 0.971
     - 0.968
   * - 0.50 V
     - 0.990
     - 0.984
     - 0.991
     - 0.977
   * - 0.55 V
     - 0.995
     - 0.993
     - 0.997
     - 0.981
   * - 0.60 V
     - 0.998
     - 0.997
     - 0.998
     - 0.983

The demonstrator sets VREF to 0.6 V, 0.1 V above the knee at ss_cold. The loss at ff_hot
comes from the floor, not from headroom, since it barely changes with BIAS.

The sweep and the gain bench measure the same current in two ways. At tt and 0.6 V the
sweep gives 0.99824, an error of -0.18 %, and the gain bench run alone on the same schematic
netlist (``benches/run_corner.sh build/benches/gain.sp build/pcma/pcma.spice ...`` at tt)
gives -0.17 % for state ``100011`` at 5 uA.

Results
-------

The figures below come from ``signoff run signoff/core.toml`` on the demonstrator, with the
gain bench on the netlist that Magic extracted from the layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - pcma bounding box
     - 116.6 um by 27.5 um, 3204 um2
     - 3,300 um2 budget
   * - gain error at tt
     - -0.17 % to +1.24 %
     - -5 % to 5 %
   * - gain error, worst corner
     - +167.3 % at ff_hot, state ``001100`` at 200 nA
     - -5 % to 5 %
   * - gain error at tt_hot and ss_hot
     - up to +49.3 % and +9.3 %
     - -5 % to 5 %
   * - gain error at the other six corners
     - -0.47 % to +4.90 %
     - -5 % to 5 %
   * - gain error, 40 mismatch samples at tt
     - -6.62 % to +5.33 %, 4 of 1200 values outside
     - -5 % to 5 %

At the hot corners the unselected Q3 and Q4 fingers of the provisional 2 um by 5 um finger
leak nearly as much as the selected fingers conduct at 200 nA, so a state with few selected
output fingers sinks too much and a state with few selected input fingers sinks too little.
The mismatch misses are in the states whose input branch has two fingers, at 200 nA. Both
wait for the finger study and the sizer.

``bash benches/crossings.sh build`` runs the gain bench once on the extracted netlist at the
crossings, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain error
   * - ss, -40 C, 1.08 V
     - -0.19 % to +0.15 %
   * - ff, 125 C, 1.08 V
     - -17.9 % to +167.4 %, missed
   * - sf, 27 C, 1.2 V
     - -0.21 % to +0.64 %
   * - fs, 27 C, 1.2 V
     - -0.16 % to +2.35 %

Finger study
------------

The finger study measures how far one Wilson mirror of unit fingers reaches over the
nine corners with its branch circuit in place, tries the remedies for the hot corners,
and writes the per-finger table that the sizer and the picker read. It runs outside CI.
You start it with ``make finger-study``, which takes about 7 minutes on 8 cores, and
copy its results into ``designs/finger/`` with ``make commit-finger``.

The bench
~~~~~~~~~

The bench ``benches/finger/finger.sp`` instantiates one circuit variant from
``benches/finger/variants/``. Every variant is a cell ``finger`` with input branches A
of 4 and B of 8 unit fingers and output branches A of 4 and B of 8, so that selecting
the A branches gives gain 1 with 8 unselected fingers on either side. The bench prints
the floor, which is the current sunk with nothing injected, for three states. It then
sweeps the injection from 10 nA to 10 uA per input finger at 16 points a decade, first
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
that the line ``chosen`` names. The runner also simulates the chosen candidate with 40
mismatch samples at tt (``mos_tt_mismatch``, seeds 1 to 40) in state A/A, and
``dubiq finger`` writes their spread to ``mismatch.csv``. ``benches/finger/leak.sh``
runs ``benches/finger/leak.sp``, which sweeps INJCT from 0 V to VDD - 0.1 V with every
branch unselected, on 2 um by 5 um fingers at ratio 1, into ``build/finger/leak.csv``.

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
20 us after the step up and from 17 us to 22 us after the step back. Every 10 % step settles to within 0.1 %. Nine of the 54 starts from
zero keep more than 0.1 % of swing in those windows, the largest 1.57 % at ss_cold in state AB/AB
at 1 uA per finger. After the injection stops, the sink swings by up to 197 nA around
zero (ss_room, AB/AB), because the amplifier's tail then carries nothing. These runs do
not tell slow settling from a limit cycle, and that stays open (design review,
row 35).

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
branch leakage alone. Runs before and after the Miller capacitor, which is open at DC,
gave -0.159 nA and +0.00006 nA at ss_room. ``regulated_gain`` gives a negative current
out of INJCT at the cold corners, down to -3.13 nA at ff_cold, and this run does not
separate its sources. No state of the mirror has every branch unselected, so for the regulated
variants the sweeps of ``finger.sp`` are the figures that count.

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
``designs/finger/regulated_gain_2x10_r1.csv`` gives, for every corner and both states,
the current sunk per output finger and INJCT against the current per input finger
from 10 nA to 10 uA. ``designs/finger/mismatch.csv`` gives the spread of its 40 samples.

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
inputs. The measured c, 164 %2 um2 at 10 nA, is above the plan's 100, because it holds
the amplifier's own mismatch as well. The sizer must take c from this table at each
state's current per finger.

The aim of 125 to 1, which would let the published widths of the demonstrator pass, is
not reached. The best figures with the branch circuit in place are 100 to 1 within 5 %
(``regulated_gain_2x5_r2``) and 75 to 1 within 3.5 % (``regulated_gain_2x10_r2``). At the low end at ff_hot, Q4 leaves saturation and the
amplifier loses its loop gain (design review, rows 26 and 29). The next attempts keep
INJCT above C by about 4 kT/q there, or regulate only by raising C beside a Q4 diode.
The demonstrator therefore stays the reference, as the plan foresees.

The review of the proposed circuit also found what this bench does not cover, and each
item is a row of the design review. States with few output fingers err at ff_hot
through the gate line, +14.6 % in state 4/1 at 200 nA (row 30). The amplifier's own
mismatch costs about 1 % of gain per mV at ff_hot, which the tt samples cannot see
(row 31). Four selected inputs of this finger give a gain sigma of 1.315 % at tt, over
the budget's 1.2 % (row 32). The amplifier and its capacitor are not yet in the area
budget (row 33).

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
