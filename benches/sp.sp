safegain s-parameters, both gain modes
.include $ROOT/benches/harness.spice

* 50 ohm at rfin, mixer input at rfout; the port is 50 ohm and the reduction moves it to 500 ohm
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
ac lin 1 2.44e9 2.44e9
* the port is 1 V behind 50 ohm, so the available voltage is 0.5 V
let gate_gain = mag(v(xdut.xamp.gate))/0.5
echo "gate_gain = $&gate_gain"
alterparam mode=1
reset
sp lin 1981 0.1e9 10e9
wrs2p lg.s2p
.endc
.end
