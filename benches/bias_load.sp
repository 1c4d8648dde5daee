* BIAS load bench: idle mirror and a comparator input device on BIAS
*
* The comparator is not drawn yet. A 2 um / 2 um nMOS stands in for one of its
* input devices, the type that a common mode of VREF = 0.6 V needs and the size
* that a 10 mV offset at 3 sigma needs with margin (architecture, section
* Comparator), with its gate on BIAS at VREF, its source at 0.15 V, where the
* tail sits, and its drain at 0.7 V. The pcma has no branch
* selected, so BIAS sees only its reverse-biased output branches and the
* drain junctions. Both currents and their sum are printed positive into
* BIAS, the sign of the tested half's current. A split input and a sweep of BIAS repeat both
* figures in a second simulation.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/pcma/pcma.spice
.param vdd=1.2
.param vref=0.6

* Resolve femtoamperes, because the idle mirror has nodes that only leakage sets
.option abstol=1e-15

* Supply, BIAS and INJCT
vdd vdd 0 {vdd}
vbias bias 0 {vref}
vinjct injct 0 0.8
xdut injct bias 0 0 0 0 0 0 vdd 0 pcma

* Stand-in comparator input
vgate gate 0 {vref}
vsource source 0 0.15
vdrain drain 0 0.7
xinput drain gate source 0 sg13_lv_nmos w=2u l=2u ng=1

* The same input as two 1 um fingers, a second simulation of its gate current
vsplit split 0 {vref}
xsplit_1 drain split source 0 sg13_lv_nmos w=1u l=2u ng=1
xsplit_2 drain split source 0 sg13_lv_nmos w=1u l=2u ng=1

.control
set num_threads=1

* Read every figure at VREF from a short sweep of BIAS. A plain op at ss,
* -40 C ends in gmin stepping on a wrong point, so the sweep's continuation
* gives the start instead.
dc vbias 0.58 0.62 0.02
let mirror_bias_pa = 1e12 * i(vbias)[1]
let gate_pa = 1e12 * i(vgate)[1]
let split_pa = 1e12 * i(vsplit)[1]
echo "mirror_bias_pa = $&mirror_bias_pa"
echo "comparator_gate_pa = $&gate_pa"
echo "split_gate_pa = $&split_pa"
let bias_load_pa = mirror_bias_pa + gate_pa
echo "bias_load_pa = $&bias_load_pa"

* Read the mirror's current again after a sweep from 0 V, a second simulation
dc vbias 0 0.6 0.05
let swept_pa = 1e12 * i(vbias)[12]
echo "swept_mirror_bias_pa = $&swept_pa"
.endc

.end
