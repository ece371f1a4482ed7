lna_match alone, capacitances of the pi network's pad arm at 2.44 GHz
.include $ROOT/spice/coil.spice

* Two copies of the cell sit between the 50 ohm source and Lg with its gate
* wire. Copy a is driven from the source, copy b from the gate end, and the
* two drives together give the cell's admittance matrix, which the neighbours
* do not change.
xdut_a rfin_a in_a 0 lna_match
xdut_b rfin_b in_b 0 lna_match

vsrc_a src_a 0 dc 0 ac 1
rsrc_a src_a feed_a 50
vrfin_a feed_a rfin_a 0
vin_a load_a in_a 0
xlg_a load_a lg_out_a coil l=7.2n
cw_gate_a lg_out_a 0 20f
rgate_a lg_out_a gate_a 0.8
rdrive_a gate_a 0 50

rsrc_b feed_b 0 50
vrfin_b feed_b rfin_b 0
vin_b load_b in_b 0
xlg_b load_b lg_out_b coil l=7.2n
cw_gate_b lg_out_b 0 20f
rgate_b lg_out_b gate_b 0.8
rdrive_b gate_b drive_b 50
vdrive_b drive_b 0 dc 0 ac 1

* the schematic's units at the same corner
xref_c1 ref_c1 0 sky130_fd_pr__cap_mim_m3_1 W=15.0 L=15.0 MF=1
vref_c1 ref_c1 0 dc 0 ac 1
xref_cdc ref_cdc 0 sky130_fd_pr__cap_mim_m3_1 W=25.82 L=25.82 MF=1
vref_cdc ref_cdc 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let omega = 2*pi*2.44e9

* currents into the cell's pins, from the 0 V sources in series with them
let v1a = v(rfin_a)
let v2a = v(in_a)
let v1b = v(rfin_b)
let v2b = v(in_b)
let i1a = i(vrfin_a)
let i2a = i(vin_a)
let i1b = i(vrfin_b)
let i2b = i(vin_b)
let det = v1a*v2b - v1b*v2a
let y11 = (i1a*v2b - i1b*v2a)/det
let y21 = (i2a*v2b - i2b*v2a)/det
let y22 = (i2b*v1a - i2a*v1b)/det

let cdc = -imag(y21)/omega
let c_in = imag(y22 + y21)/omega
let c_rfin = imag(y11 + y21)/omega
let c1_design = -imag(i(vref_c1))/omega
let cdc_design = -3*imag(i(vref_cdc))/omega

let in_cap_ff = 1e15*real(c_in)
let in_extra_ff = 1e15*real(c_in - c1_design)
let c1_design_ff = 1e15*real(c1_design)
let cdc_ff = 1e15*real(cdc)
let cdc_change_ff = 1e15*real(cdc - cdc_design)
let rfin_cap_ff = 1e15*real(c_rfin)
echo "in_cap_ff = $&in_cap_ff"
echo "c1_design_ff = $&c1_design_ff"
echo "in_extra_ff = $&in_extra_ff"
echo "cdc_ff = $&cdc_ff"
echo "cdc_change_ff = $&cdc_change_ff"
echo "rfin_cap_ff = $&rfin_cap_ff"
.endc
.end
