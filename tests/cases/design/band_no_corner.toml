# Case: refused, a band of a temperature that no corner has
kit = "ihp-sg13g2"
vdd = 1.2
vref = 0.6
[finger]
width = 2.0
length = 10.0
[switch]
width = 2.0
length = 0.13
[steering]
length = 0.13
gate_nmos_width = 1.0
gate_pmos_width = 1.0
pulldown_width = 1.0
inverter_nmos_width = 0.5
inverter_pmos_width = 1.0
[[input]]
q1 = 2
q4 = 1
[[input]]
q1 = 4
q4 = 2
[[input]]
q1 = 10
q4 = 5
[[output]]
q2 = 6
q3 = 3
[[output]]
q2 = 10
q3 = 5
[[output]]
q2 = 20
q3 = 10
[input_switch]
width = 1.0
length = 0.13
[cascode_steering]
length = 0.13
gate_nmos_width = 0.3
gate_pmos_width = 0.3
pulldown_width = 0.3
pullup_width = 0.3
pullup_length = 5.0
[amplifier]
pair_width = 2.0
pair_length = 4.0
pair_fingers = 4
load_width = 2.0
load_length = 10.0
[miller]
width = 18.3
length = 18.3
[states]
used = [
    "100001",
    "100011",
    "010010",
    "010001",
    "010011",
    "001100",
    "001010",
    "001110",
    "001001",
    "001011",
]

[cut]
nand_gates = 256
nor_gates = 256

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

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temperature = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temperature = -40

[[band]]
temperature = 125
half_width = 5
