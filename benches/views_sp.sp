safegain s-parameters for the integrator's views, both gain modes, 50 ohm ports
.include $ROOT/benches/harness.spice

* both ports stay at 50 ohm and cmix of the harness remains at rfout, inside the two-port
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

vmode low_gain 0 {vdd*mode}
.param mode=0

xdut rfin rfout low_gain iref vdd vdd_buf 0 safegain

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
