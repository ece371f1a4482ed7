lna_core alone, supply current in both gain modes
* the coils stay outside the drawn core. Ls is reduced to its series resistance, which is
* 0.61 ohm in the Q = 10 coil model (its 6.1 ohm is the reactance at 2.44 GHz).
* Ld is 6 nH with its 9.2 ohm.
xdut gate source drain iref low_gain vdd vss lna_core
vgnd vss 0 0

* supply through 1 nH of feed, with 100 pF standing in for lna_decap
vsup vdd_ext 0 {vdd}
lfeed vdd_ext vdd 1n
cdecap vdd vss 100p

* bias current from its own source
vref vref 0 {vdd}
iref vref iref 150u

* the gate is biased from iref through Rg inside the cell, so the pin only needs a 50 ohm return
rsrc rfin 0 50
cblock rfin gate 10p

rls source vss 0.613
lld vdd ld_mid 6n
rld ld_mid drain 9.2

* the mode pin is driven apart from vdd, through a driver's 100 ohm
vmode mode 0 pulse(0 {vdd} 400n 1n 1n 1 2)
rmode mode low_gain 100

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
