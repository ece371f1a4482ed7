safegain impedance of the core's vdd node, both gain modes, and a current step into it
.include $ROOT/benches/harness.spice

* sweep and current step, the step is also read by the reduction from stimulus.txt
* .control sees parameters only as the vectors that .csparam makes
* 6000 points a decade keep four sweep steps inside the half width of a peak up to Q 300
.param start_hz=0.1e9 stop_hz=30e9 points_per_decade=6000
.param step_ns=1 step_ma=1 edge_ps=20 stop_ns=14
.csparam start_hz={start_hz}
.csparam stop_hz={stop_hz}
.csparam points_per_decade={points_per_decade}
.csparam step_ns={step_ns}
.csparam step_ma={step_ma}
.csparam edge_ps={edge_ps}
.csparam stop_ns={stop_ns}

rsrc rfin 0 50
rmix rfout 0 500

vmode low_gain 0 {vdd*mode}
.param mode=0

xdut rfin rfout low_gain enable iref vdd vdd_buf 0 safegain

* current into the core's vdd node, 1 A for the impedance and a step for the ring
iinj 0 xdut.xamp.vdd_core dc 0 ac 1
+ pulse(0 {step_ma*1e-3} {step_ns*1e-9} {edge_ps*1e-12} {edge_ps*1e-12} 1 2)

.control
set num_threads=1

* echo rounds a value to six digits, print with numdgt keeps them all
set numdgt=15
print step_ns step_ma edge_ps stop_ns > stimulus.txt

ac dec $&points_per_decade $&start_hz $&stop_hz
wrdata z_hg.txt v(xdut.xamp.vdd_core)

* the step count is set by the fixed 2 ps step, so that a 6 GHz ring keeps its decay
save v(xdut.xamp.vdd_core)
let stop = stop_ns*1e-9
tran 2p $&stop 0 2p
wrdata step_hg.txt v(xdut.xamp.vdd_core)

alterparam mode=1
reset
ac dec $&points_per_decade $&start_hz $&stop_hz
wrdata z_lg.txt v(xdut.xamp.vdd_core)
.endc
.end
