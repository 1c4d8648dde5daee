* Second simulation of one finger study point
*
* A plain four-transistor Wilson of four 2 um by 5 um fingers a side, written
* here with kit devices alone and without the study's variant, deck or
* runner. It injects 31.623 nA per input finger, which is one sweep point of
* the study, and prints the per-finger gain error and the floor with nothing
* injected, to compare with candidate plain_2x5_r1 of the study. Run it with
*     benches/run_corner.sh benches/finger/second.sp /dev/null build/runs/second ff 125 1.32
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2

* Supply, BIAS at VREF and injection
vdd vdd 0 {vdd}
vbias bias 0 0.6
iinj vdd injct 126.492n

* Wilson of four fingers a side
xq4 injct injct drain_in 0 sg13_lv_nmos w=2u l=5u m=4
xq1 drain_in drain_out 0 0 sg13_lv_nmos w=2u l=5u m=4
xq3 bias injct drain_out 0 sg13_lv_nmos w=2u l=5u m=4
xq2 drain_out drain_out 0 0 sg13_lv_nmos w=2u l=5u m=4

.control
set num_threads=1
op
let error_pct = 100 * (-i(vbias) / 126.492n - 1)
echo "second_error_pct = $&error_pct"
alter iinj dc=0
op
let floor = -i(vbias)
echo "second_floor = $&floor"
.endc

.end
