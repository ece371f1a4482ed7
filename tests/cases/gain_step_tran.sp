ideal amplifier stepping from 5 to 0.5 volt gain at 20 ns, first-order settling with 1.5 ns time constant

* tone and timing, printed for the reduction as benches/function.sp does
.param f0=2.44e9 pin_dbm=-40 edge_ns=20 stop_ns=60
.csparam f0={f0}
.csparam pin_dbm={pin_dbm}
.csparam edge_ns={edge_ns}
.csparam stop_ns={stop_ns}

* -40 dBm available from 50 ohm is 3.1623 mV peak, so the source emf is twice that
vs src 0 dc 0 sin(0 6.324555m {f0})
rs src in 50
rin in 0 50

* gain control, a 1 ps step filtered by 1 kohm and 1.5 pF
vc ctl 0 pwl(0 5 {edge_ns*1e-9} 5 {edge_ns*1e-9+1e-12} 0.5)
rc ctl ctlf 1k
cc ctlf 0 1.5p

bamp out 0 v = v(ctlf) * v(in)
rl out 0 500

.control
set num_threads=1
set numdgt=15
print f0 pin_dbm edge_ns stop_ns > stimulus.txt
let stop = stop_ns*1e-9
tran 4p $&stop 0 4p
wrdata tran.txt v(out)
.endc
.end
