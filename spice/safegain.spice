* safegain top level, hand-written
* the coils are lumped models outside the drawn core
.subckt safegain rfin rfout low_gain enable iref vdd vdd_buf vss
xmatch rfin in vss lna_match
xamp in rfout low_gain enable iref vdd dump vdd_buf vss safegain_amp
xdecap vdd dump vss lna_decap
.ends safegain

* everything after the pad arm and beside the decoupling
.subckt safegain_amp in rfout low_gain enable iref vdd dump vdd_buf vss
xlg in lg_out coil l=7.2n
xcore gate source drain iref low_gain enable vdd_core dump_core vss lna_core
xls source_pin vss coil l=0.4n
xld vdd_core drain coil l=6n
xbuf drain iref rfout vdd_buf vss lna_buffer

* gate resistance of M1, 134 fingers with one poly contact at each end
rgate lg_out gate 0.8

* source strap to the Ls pin
lsource source source_pin 20p

* routes from the core's vdd edge to lna_decap
lroute vdd_core vdd 0.2n
lroute_dump dump_core dump 0.2n

* wire loads of the routes between cells
cw_gate lg_out vss 20f
cw_source source_pin vss 20f
cw_drain drain vss 30f

.ends safegain_amp
