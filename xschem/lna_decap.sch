v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bulk decoupling
22 units of 30 um} 180 60 0 0 0.2 0.2 {}
T {33 units, with Rdd it damps
the supply feed near 0.7 GHz} 520 -150 0 0 0.2 0.2 {}
T {Rdd1 to Rdd16 in parallel, 8 ohm at tt} 400 230 0 0 0.2 0.2 {}
N 60 -200 160 -200 {}
N 160 -200 400 -200 {}
N 160 -200 160 -30 {}
N 160 30 160 200 {}
N 400 -200 400 -150 {}
N 400 -90 400 -40 {}
N 60 200 160 200 {}
N 160 200 380 200 {}
N 400 -40 520 -40 {}
N 520 -40 640 -40 {}
N 640 -40 760 -40 {}
N 760 -40 880 -40 {}
N 880 -40 1000 -40 {}
N 1000 -40 1120 -40 {}
N 1120 -40 1240 -40 {}
N 1240 -40 1360 -40 {}
N 1360 -40 1480 -40 {}
N 1480 -40 1600 -40 {}
N 1600 -40 1720 -40 {}
N 1720 -40 1840 -40 {}
N 1840 -40 1960 -40 {}
N 1960 -40 2080 -40 {}
N 2080 -40 2200 -40 {}
N 400 -40 400 10 {}
N 400 70 400 200 {}
N 380 40 380 200 {}
N 520 -40 520 10 {}
N 520 70 520 200 {}
N 500 40 500 200 {}
N 640 -40 640 10 {}
N 640 70 640 200 {}
N 620 40 620 200 {}
N 760 -40 760 10 {}
N 760 70 760 200 {}
N 740 40 740 200 {}
N 880 -40 880 10 {}
N 880 70 880 200 {}
N 860 40 860 200 {}
N 1000 -40 1000 10 {}
N 1000 70 1000 200 {}
N 980 40 980 200 {}
N 1120 -40 1120 10 {}
N 1120 70 1120 200 {}
N 1100 40 1100 200 {}
N 1240 -40 1240 10 {}
N 1240 70 1240 200 {}
N 1220 40 1220 200 {}
N 1360 -40 1360 10 {}
N 1360 70 1360 200 {}
N 1340 40 1340 200 {}
N 1480 -40 1480 10 {}
N 1480 70 1480 200 {}
N 1460 40 1460 200 {}
N 1600 -40 1600 10 {}
N 1600 70 1600 200 {}
N 1580 40 1580 200 {}
N 1720 -40 1720 10 {}
N 1720 70 1720 200 {}
N 1700 40 1700 200 {}
N 1840 -40 1840 10 {}
N 1840 70 1840 200 {}
N 1820 40 1820 200 {}
N 1960 -40 1960 10 {}
N 1960 70 1960 200 {}
N 1940 40 1940 200 {}
N 2080 -40 2080 10 {}
N 2080 70 2080 200 {}
N 2060 40 2060 200 {}
N 2200 -40 2200 10 {}
N 2200 70 2200 200 {}
N 2180 40 2180 200 {}
N 380 200 400 200 {}
N 400 200 500 200 {}
N 500 200 520 200 {}
N 520 200 620 200 {}
N 620 200 640 200 {}
N 640 200 740 200 {}
N 740 200 760 200 {}
N 760 200 860 200 {}
N 860 200 880 200 {}
N 880 200 980 200 {}
N 980 200 1000 200 {}
N 1000 200 1100 200 {}
N 1100 200 1120 200 {}
N 1120 200 1220 200 {}
N 1220 200 1240 200 {}
N 1240 200 1340 200 {}
N 1340 200 1360 200 {}
N 1360 200 1460 200 {}
N 1460 200 1480 200 {}
N 1480 200 1580 200 {}
N 1580 200 1600 200 {}
N 1600 200 1700 200 {}
N 1700 200 1720 200 {}
N 1720 200 1820 200 {}
N 1820 200 1840 200 {}
N 1840 200 1940 200 {}
N 1940 200 1960 200 {}
N 1960 200 2060 200 {}
N 2060 200 2080 200 {}
N 2080 200 2180 200 {}
N 2180 200 2200 200 {}
C {sky130_fd_pr/res_high_po.sym} 400 40 0 0 {name=Rdd1 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 520 40 0 0 {name=Rdd2 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 640 40 0 0 {name=Rdd3 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 760 40 0 0 {name=Rdd4 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 880 40 0 0 {name=Rdd5 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 40 0 0 {name=Rdd6 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 40 0 0 {name=Rdd7 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1240 40 0 0 {name=Rdd8 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1360 40 0 0 {name=Rdd9 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1480 40 0 0 {name=Rdd10 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1600 40 0 0 {name=Rdd11 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1720 40 0 0 {name=Rdd12 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1840 40 0 0 {name=Rdd13 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1960 40 0 0 {name=Rdd14 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2080 40 0 0 {name=Rdd15 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2200 40 0 0 {name=Rdd16 W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/iopin.sym} 60 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 200 0 1 {name=p2 lab=vss}
C {devices/lab_wire.sym} 460 -40 0 0 {name=l1 sig_type=std_logic lab=dmp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=Cdec W=30.0 L=30.0 MF=22 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -120 0 0 {name=Cdd W=30.0 L=30.0 MF=33 model=cap_mim_m3_1 spiceprefix=X}
