lna_core alone, supply current in both gain modes
* coils outside the drawn core
* Ls is reduced to the 0.613 ohm of its Q = 10 model, and Ld keeps 6 nH with its 9.2 ohm.
xdut gate source drain iref low_gain enable vdd dump vss lna_core
vgnd vss 0 0

* supply feed, lna_decap's 80 pF on vdd and 20 pF on dump
vsup vdd_ext 0 {vdd}
lfeed vdd_ext vdd 1n
cdecap vdd vss 80p
cdump dump vss 20p

* bias current
vref vref 0 {vdd}
iref vref iref 150u

* 50 ohm source, gate biased inside the cell
rsrc rfin 0 50
cblock rfin gate 10p

rls source vss 0.613
lld vdd ld_mid 6n
rld ld_mid drain 9.2

* mode pin through a 100 ohm driver
vmode mode 0 pulse(0 {vdd} 400n 1n 1n 1 2)
rmode mode low_gain 100

* enable held high from a driver of its own
venable enable_drive 0 {vdd}
renable enable_drive enable 100

.control
set num_threads=1
save i(vsup)
tran 0.5n 800n
meas tran core_hg avg i(vsup) from=300n to=400n
meas tran core_lg avg i(vsup) from=700n to=800n
let core_hg_ma = -1000*core_hg
let core_lg_ma = -1000*core_lg
echo "core_ma = $&core_hg_ma"
echo "core_ma = $&core_lg_ma"
.endc
.end
