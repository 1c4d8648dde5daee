# Test case two_branches_a_side: the demonstrator with 2 input and 2 output branches, a template for dubiq size
#
# The branch finger counts keep the ratios of the published branch widths
# (A Built-In I_DDQ Testing Circuit, section 3.1): inputs 20, 30 and 100 um
# become 2, 3 and 10 fingers, outputs 50, 100 and 200 um become 5, 10 and 20.
# Q4 and Q3 get as many fingers as Q1 and Q2, the ratio 1 of the finger study's
# chosen candidate. No fraction below one keeps the proportion to every branch
# with whole fingers. The Q4 fingers of all input branches form one common Q4
# whose gate the drain amplifier drives. The unit finger is the study's chosen
# 2 um/10 um finger (PCMA guide, section Finger study).

kit = "ihp-sg13g2"
vdd = 1.2

# Comparator reference and BIAS level of the gain bench, the demonstrator's
vref = 0.6

# Unit finger of Q1, Q2, Q3 and Q4, in um
[finger]
width = 2.0
length = 10.0

# Series switch of an output branch, one finger for each Q3 finger, in um
[switch]
width = 2.0
length = 0.13

# Gate steering of each branch, in um
[steering]
length = 0.13
gate_nmos_width = 1.0
gate_pmos_width = 1.0
pulldown_width = 1.0
inverter_nmos_width = 0.5
inverter_pmos_width = 1.0

# Input branches SEL1 to SEL3
[[input]]
q1 = 2
q4 = 2

[[input]]
q1 = 3
q4 = 3

[[output]]
q2 = 5
q3 = 5

[[output]]
q2 = 10
q3 = 10

# Series switch of an input branch, one finger whatever its Q1 count, in um.
# It carries at most the injection, and it leaks out of the common node.
[input_switch]
width = 1.0
length = 0.13

# Q3 gate steering and Q3 source pull-up of each output branch, in um. An
# unselected Q3 has its gate at VSS and its source at VDD, so that BIAS
# reverse-biases it. The pull-up is long because it leaks into a selected
# branch, 0.11 nA at ff, 125 C against 4.47 nA at 0.13 um
# (benches/steering_leak.sp). The widths are 0.3 um, the narrowest that the
# tiler contacts.
[cascode_steering]
length = 0.13
gate_nmos_width = 0.3
gate_pmos_width = 0.3
pulldown_width = 0.3
pullup_width = 0.3
pullup_length = 5.0

# Drain amplifier, in um. The pMOS mirror, each half of the tail and each
# device of the pair are four 2 um/4 um fingers, 8 um/4 um as in the finger
# study, so that they fit the rows of the switches. The nMOS loads have their
# own size. A replica of the unit finger on the gate line biases it.
[amplifier]
pair_width = 2.0
pair_length = 4.0
pair_fingers = 4
load_width = 2.0
load_length = 10.0

# Miller capacitor cap_cmim from the amplifier output to INJCT, in um, about
# 0.5 pF. It splits the poles of the two loops (PCMA guide, section Finger study).
[miller]
width = 18.3
length = 18.3

# Used states as activation words, SEL1 first. These are the ten gains of the
# published Table I (A Built-In I_DDQ Testing Circuit, section 3.2) recomputed
# from the branch widths above.
[states]
used = [
    "1111",
]

# Circuit under test: kit gates in each half. All NAND gates of a half share
# the inputs A and B, all NOR gates C and D. The count keeps the sensor's CI
# stage in its budget (guide Circuit under test and switches, section Cost of
# an operating point).
[cut]
nand_gates = 256
nor_gates = 256

# Mode and steering switches, in um. The ground switch of a half is twelve
# 5 um fingers, 60 um in all, for at most 12.1 mV at 1 mA at tt, ss_cold and
# ff_hot and 15.7 mV at ss_hot (make switches). The steering switches
# are transmission gates, because an nMOS pass device alone has 262 kOhm at
# 0.6 V at ss, -40 C, against 8.5 kOhm for the gate.
[switches]
ground_width = 5.0
ground_length = 0.13
ground_fingers = 12
steering_length = 0.13
steering_nmos_width = 4.0
steering_pmos_width = 8.0
logic_length = 0.13
logic_nmos_width = 0.5
logic_pmos_width = 1.0

# Corners of the benches that dubiq writes, as in the specification
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temperature = 27

[[corner]]
name = "tt_cold"
process = "tt"
vdd = 1.2
temperature = -40

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.2
temperature = 125

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temperature = -40

[[corner]]
name = "ss_room"
process = "ss"
vdd = 1.08
temperature = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temperature = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temperature = -40

[[corner]]
name = "ff_room"
process = "ff"
vdd = 1.32
temperature = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temperature = 125
