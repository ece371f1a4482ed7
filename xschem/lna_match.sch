v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dc block, 3 units
16 ohm at 2.44 GHz, tuned into the match} 120 -80 0 0 0.2 0.2 {}
T {pad arm of the pi
with the 0.3 pF of pad and esd} 355 100 0 0 0.2 0.2 {}
N 60 0 170 0 {}
N 230 0 340 0 {}
N 340 0 560 0 {}
N 340 0 340 30 {}
N 340 90 340 180 {}
N 60 180 340 180 {}
C {devices/iopin.sym} 60 0 0 1 {name=p1 lab=rfin}
C {devices/iopin.sym} 560 0 0 0 {name=p2 lab=in}
C {devices/iopin.sym} 60 180 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 3 0 {name=Cdc W=25.82 L=25.82 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 60 0 0 {name=C1 W=15.0 L=15.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
