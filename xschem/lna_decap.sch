v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {direct bank
22 units of 30 um} 180 60 0 0 0.2 0.2 {}
T {22 units, with Rdd it damps
the supply feed near 0.7 GHz} 420 -150 0 0 0.2 0.2 {}
T {32 units of 5.73 um
in parallel, 4 ohm at tt} 420 30 0 0 0.2 0.2 {}
T {holds M3's supply node
11 units of 30 um} 660 60 0 0 0.2 0.2 {}
N 60 -200 160 -200 {}
N 160 -200 400 -200 {}
N 160 -200 160 -30 {}
N 160 30 160 200 {}
N 400 -200 400 -150 {}
N 400 -90 400 -40 {}
N 400 -40 400 10 {}
N 400 70 400 200 {}
N 380 40 380 200 {}
N 60 200 160 200 {}
N 160 200 380 200 {}
N 380 200 400 200 {}
N 400 200 640 200 {}
N 640 30 640 200 {}
N 640 -30 640 -60 {}
N 640 -60 760 -60 {}
C {devices/iopin.sym} 60 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 760 -60 0 0 {name=p3 lab=dump}
C {devices/iopin.sym} 60 200 0 1 {name=p2 lab=vss}
C {devices/lab_pin.sym} 400 -40 0 1 {name=l1 sig_type=std_logic lab=dmp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=Cdec W=30.0 L=30.0 MF=22 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -120 0 0 {name=Cdd W=30.0 L=30.0 MF=22 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 40 0 0 {name=Rdd W=5.73 L=1 model=res_high_po spiceprefix=X mult=32}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=Cdump W=30.0 L=30.0 MF=11 model=cap_mim_m3_1 spiceprefix=X}
