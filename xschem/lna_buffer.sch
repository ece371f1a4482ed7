v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower, 15 mS} 471 -160 0 0 0.2 0.2 {}
T {current sink, 8 x MB, 1.2 mA} 471 150 0 0 0.2 0.2 {}
T {end dummies of the sink rows} 751 270 0 0 0.2 0.2 {}
T {sink gate filter} 335 215 0 0 0.2 0.2 {}
T {3 units, 13 ohm at 2.44 GHz} 650 -125 0 0 0.2 0.2 {}
T {follower drain decoupling
6 units} 1055 20 0 0 0.2 0.2 {}
T {12 units, with Rbd it damps
the supply feed near 0.9 GHz} 1255 -150 0 0 0.2 0.2 {}
T {Rbd1 to Rbd8 in parallel, 16 ohm at tt} 1240 320 0 0 0.2 0.2 {}
N 60 -340 460 -340 {}
N 460 -340 1040 -340 {}
N 1040 -340 1240 -340 {}
N 460 -340 460 -230 {}
N 60 -200 420 -200 {}
N 460 -200 590 -200 {}
N 460 -170 460 -60 {}
N 460 -60 460 80 {}
N 460 -60 700 -60 {}
N 760 -60 900 -60 {}
N 60 20 220 20 {}
N 220 80 220 110 {}
N 220 110 320 110 {}
N 320 110 420 110 {}
N 320 110 320 140 {}
N 320 200 320 300 {}
N 460 110 590 110 {}
N 460 140 460 300 {}
N 60 300 320 300 {}
N 320 300 460 300 {}
N 460 300 1040 300 {}
N 1040 -340 1040 -70 {}
N 1040 -10 1040 300 {}
N 1240 -340 1240 -230 {}
N 1240 -170 1240 60 {}
N 1240 60 1360 60 {}
N 1360 60 1480 60 {}
N 1480 60 1600 60 {}
N 1600 60 1720 60 {}
N 1720 60 1840 60 {}
N 1840 60 1960 60 {}
N 1960 60 2080 60 {}
N 1240 60 1240 110 {}
N 1240 170 1240 300 {}
N 1220 140 1220 300 {}
N 1360 60 1360 110 {}
N 1360 170 1360 300 {}
N 1340 140 1340 300 {}
N 1480 60 1480 110 {}
N 1480 170 1480 300 {}
N 1460 140 1460 300 {}
N 1600 60 1600 110 {}
N 1600 170 1600 300 {}
N 1580 140 1580 300 {}
N 1720 60 1720 110 {}
N 1720 170 1720 300 {}
N 1700 140 1700 300 {}
N 1840 60 1840 110 {}
N 1840 170 1840 300 {}
N 1820 140 1820 300 {}
N 1960 60 1960 110 {}
N 1960 170 1960 300 {}
N 1940 140 1940 300 {}
N 2080 60 2080 110 {}
N 2080 170 2080 300 {}
N 2060 140 2060 300 {}
N 1040 300 1220 300 {}
N 1220 300 1240 300 {}
N 1240 300 1340 300 {}
N 1340 300 1360 300 {}
N 1360 300 1460 300 {}
N 1460 300 1480 300 {}
N 1480 300 1580 300 {}
N 1580 300 1600 300 {}
N 1600 300 1700 300 {}
N 1700 300 1720 300 {}
N 1720 300 1820 300 {}
N 1820 300 1840 300 {}
N 1840 300 1940 300 {}
N 1940 300 1960 300 {}
N 1960 300 2060 300 {}
N 2060 300 2080 300 {}
N 760 270 790 270 {}
C {devices/iopin.sym} 60 -200 0 1 {name=p1 lab=drain}
C {devices/iopin.sym} 60 20 0 1 {name=p2 lab=iref}
C {devices/iopin.sym} 900 -60 0 0 {name=p3 lab=rfout}
C {devices/iopin.sym} 60 -340 0 1 {name=p4 lab=vdd_buf}
C {devices/iopin.sym} 60 300 0 1 {name=p5 lab=vss}
C {devices/lab_wire.sym} 530 -60 0 0 {name=l1 sig_type=std_logic lab=src}
C {devices/lab_wire.sym} 370 110 0 0 {name=l2 sig_type=std_logic lab=gs}
C {devices/lab_wire.sym} 1300 60 0 0 {name=l3 sig_type=std_logic lab=dmpb}
C {devices/lab_pin.sym} 590 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 590 110 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 50 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 240 0 1 {name=l9 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 720 270 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 300 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 790 270 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -200 0 0 {name=MF W=80 L=0.15 nf=40 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 110 0 0 {name=MS W=128 L=0.26 nf=64 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 270 0 0 {name=MDs W=8 L=0.26 nf=4 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 220 50 0 0 {name=Rf W=0.69 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 170 0 0 {name=Cf W=10.0 L=10.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 730 -60 3 0 {name=Cout W=28.87 L=28.87 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -40 0 0 {name=Cdecb W=28.87 L=28.87 MF=6 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 -200 0 0 {name=Cbd W=28.87 L=28.87 MF=12 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1240 140 0 0 {name=Rbd1 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1360 140 0 0 {name=Rbd2 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1480 140 0 0 {name=Rbd3 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1600 140 0 0 {name=Rbd4 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1720 140 0 0 {name=Rbd5 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1840 140 0 0 {name=Rbd6 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1960 140 0 0 {name=Rbd7 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2080 140 0 0 {name=Rbd8 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
