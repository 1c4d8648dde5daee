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
