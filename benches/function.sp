safegain transient gain through the whole circuit, high gain then low gain
.include $ROOT/benches/harness.spice

* tone, mode edge and run length, also read by the reduction from stimulus.txt
.param f0=2.44e9 pin_dbm=-40 edge_ns=40 stop_ns=220
.csparam f0={f0}
.csparam pin_dbm={pin_dbm}
.csparam edge_ns={edge_ns}
.csparam stop_ns={stop_ns}

* available power given as the open-circuit peak
vsrc src 0 dc 0 sin(0 {sqrt(8*50*1e-3*pow(10, pin_dbm/10))} {f0} 0 0 0)
rsrc src rfin 50
rmix rfout 0 500

vmode mode 0 pulse(0 {vdd} {edge_ns*1e-9} 1n 1n 1 2)
rmode mode low_gain 100

xdut rfin rfout low_gain enable iref vdd vdd_buf 0 safegain

.control
set num_threads=1

* echo rounds a value to six digits, print with numdgt keeps them all
set numdgt=15
print f0 pin_dbm edge_ns stop_ns > stimulus.txt

save v(rfout)
let stop = stop_ns*1e-9
tran 5p $&stop 0 5p
wrdata tran.txt v(rfout)
.endc
.end
