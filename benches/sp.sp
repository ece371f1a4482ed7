safegain s-parameters, both gain modes
.include $ROOT/benches/harness.spice

* sweep and pad capacitance
* .control sees parameters only as the vectors that .csparam makes
.param start_hz=0.1e9 stop_hz=10e9 points=1981 pad_cap=0
.csparam start_hz={start_hz}
.csparam stop_hz={stop_hz}
.csparam points={points}

* ports at 50 ohm, the reduction moves rfout to 500 ohm
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

vmode low_gain 0 {vdd*mode}
.param mode=0

xdut rfin rfout low_gain enable iref vdd vdd_buf 0 safegain

* chip pad and ESD capacitance
* cpad_c1 lies across C1 of lna_match and takes pad_cap out of it in the small-signal runs.
* Capacitors are open at the operating point, so the bias does not move.
cpad rfin 0 {pad_cap}
cpad_c1 xdut.in 0 {-pad_cap}

.control
set num_threads=1
let Rbase=50
sp lin $&points $&start_hz $&stop_hz
wrs2p hg.s2p

* gate gain at 2.44 GHz
ac lin 1 2.44e9 2.44e9
let gate_gain = mag(v(xdut.xamp.gate))/0.5
echo "gate_gain = $&gate_gain"

alterparam mode=1
reset
sp lin $&points $&start_hz $&stop_hz
wrs2p lg.s2p
.endc
.end
