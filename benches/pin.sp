safegain low gain with the mode pin at another supply's level
.include $ROOT/benches/harness.spice

vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* mode pin at vdd, then at the other end of 1.62 to 1.98 V
.param other=0
vmode low_gain 0 {vdd + other*(3.6 - 2*vdd)}

xdut rfin rfout low_gain enable iref vdd vdd_buf 0 safegain

.control
set num_threads=1
let Rbase=50
sp lin $&channels $&band_start_hz $&band_stop_hz
wrs2p lg_ref.s2p
alterparam other=1
reset
sp lin $&channels $&band_start_hz $&band_stop_hz
wrs2p lg_pin.s2p
.endc
.end
