lna_buffer alone, supply current
.include $ROOT/spice/coil.spice
xdut drain iref rfout vdd_buf vss lna_buffer
vgnd vss 0 0

* vdd_buf through 1 nH of feed
vsup vdd_buf_ext 0 {vdd}
lbuf vdd_buf_ext vdd_buf 1n

* bias line as in lna_core: MB's diode, W 16 at L 0.26 in eight fingers, fed by
* the reference current. Its fingers are separate devices, as lna_core's
* extraction gives them, because an nf = 8 instance of the kit's model sits
* about 22 mV away from eight single fingers.
vref vref 0 {vdd}
iref vref iref 150u
xmb1 iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmb2 iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmb3 iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmb4 iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmb5 iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmb6 iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmb7 iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xmb8 iref iref vss vss sky130_fd_pr__nfet_01v8 L=0.26 W=2 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* drain node at vdd through Ld's coil model, with Rq's 450 ohm beside it as
* in lna_core. With the coil alone the idle current read 20 % above its
* operating point, because nothing damps the drain node.
vdd vdd 0 {vdd}
xld vdd drain coil l=6n
rq vdd drain 450

* mixer input
rmix rfout vss 500
cmix rfout vss 150f

.control
set num_threads=1
save i(vsup)
tran 0.5n 400n
meas tran buffer avg i(vsup) from=300n to=400n
let buffer_ma = -1000*buffer
echo "buffer_ma = $&buffer_ma"
.endc
.end
