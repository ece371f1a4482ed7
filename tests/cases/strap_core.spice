* lna_core, extracted by Magic
.subckt lna_core gate source drain iref low_gain vdd vss
X0 x gate source vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.26
X41 vdd vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X63 drain vdd sky130_fd_pr__cap_mim_m3_1 l=14.14 w=14.14
X70 vdd arm sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X71 arm vss sky130_fd_pr__res_high_po_5p73 l=1.2
X158 vdd vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw56 vdd vss 2.1692e-13
.ends lna_core
