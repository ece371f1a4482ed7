safegain s-parameters in low gain with half the supply decoupling
.include $ROOT/benches/harness.spice

* ports at 50 ohm, the reduction moves rfout to 500 ohm
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

vmode low_gain 0 {vdd}

* top level without lna_decap
xmatch rfin in 0 lna_match
xamp in rfout low_gain enable iref vdd dump vdd_buf 0 safegain_amp

* half of lna_decap, Cdump as eleven half units
xcdec vdd 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
xcdd vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=11 m=11
xrdd 0 damp 0 sky130_fd_pr__res_high_po W=5.73 L=1 mult=16 m=16
xcdump dump 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=15 MF=11 m=11

.control
set num_threads=1
let Rbase=50
sp lin 1981 0.1e9 10e9
wrs2p lg.s2p
.endc
.end
