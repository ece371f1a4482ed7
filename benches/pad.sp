safegain s-parameters with the chip's pad and ESD capacitance at rfin
.include $ROOT/benches/harness.spice

* 50 ohm at rfin, mixer input at rfout; the port is 50 ohm and the reduction moves it to 500 ohm
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

vmode low_gain 0 {vdd*mode}
.param mode=0

xdut rfin rfout low_gain iref vdd vdd_buf 0 safegain

* chip pad and ESD capacitance, outside the IP
* cpad_c1 is in parallel with C1 (node in to vss in lna_match) and takes exactly 0.3 pF out of it
* in the small-signal analyses. Capacitors are open at the operating point, so the bias is unchanged.
cpad rfin 0 0.3p
cpad_c1 xdut.in 0 -0.3p

.control
set num_threads=1
let Rbase=50
sp lin 1981 0.1e9 10e9
wrs2p hg.s2p
alterparam mode=1
reset
sp lin 1981 0.1e9 10e9
wrs2p lg.s2p
.endc
.end
