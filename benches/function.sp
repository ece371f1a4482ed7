safegain transient gain through the whole circuit, high gain then low gain
.include $ROOT/benches/harness.spice

* -40 dBm available at 2.44 GHz, given as the open-circuit peak
vsrc src 0 dc 0 sin(0 6.3246m 2.44e9 0 0 0)
rsrc src rfin 50
rmix rfout 0 500

* mode pin rises at 40 ns
vmode mode 0 pulse(0 {vdd} 40n 1n 1n 1 2)
rmode mode low_gain 100

xdut rfin rfout low_gain iref vdd vdd_buf 0 safegain

.control
set num_threads=1
save v(rfout)
tran 5p 220n 0 5p
wrdata tran.txt v(rfout)
.endc
.end
