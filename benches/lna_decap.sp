lna_decap alone, impedance of its vdd node at 2.44 GHz
* the cell as the benches see it, behind the 1 nH supply feed and driven by an ac current
* dump is tied to vss, so that Cdump, which M3's drain alone uses, stays out of the figure
xdut vdd vss vss lna_decap
vgnd vss 0 0
vsup vdd_ext 0 {vdd}
lfeed vdd_ext vdd 1n
idrive 0 vdd dc 0 ac 1

* the same cell without the feed, driven straight from an ac voltage
xalone vdd_alone vss vss lna_decap
valone vdd_alone 0 dc {vdd} ac 1

.control
set num_threads=1
save v(vdd) i(valone)
ac lin 1 2.44e9 2.44e9
let decap_z = mag(v(vdd))
let alone_z = 1/mag(i(valone))
echo "decap_z_ohm = $&decap_z"
echo "decap_alone_z_ohm = $&alone_z"
.endc
.end
