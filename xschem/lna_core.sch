v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mode select} 240 -525 0 0 0.3 0.3 {}
T {mode inverter} 231 -365 0 0 0.2 0.2 {}
T {drives C3 through R3} 571 -365 0 0 0.2 0.2 {}
T {regenerates the pin on vdd} 571 -245 0 0 0.2 0.2 {}
T {with C3 and Mi2p, 7 ns
under 20 ns at every corner} 775 -270 0 0 0.2 0.2 {}
T {M3 gate decoupling} 775 -35 0 0 0.2 0.2 {}
T {steering cascode, 4 x M2
M2 keeps 1/5 of the
signal in low gain} 1011 -125 0 0 0.2 0.2 {}
T {M2 gate at vdd,
rf ground through C2} 1315 -245 0 0 0.2 0.2 {}
T {main cascode} 1511 -125 0 0 0.2 0.2 {}
T {2 um fingers, 16.75 x MB
L = 0.26 contacts both gate ends} 1511 175 0 0 0.2 0.2 {}
T {second arm of the pi
with Cgs and the gate wiring} 1080 165 0 0 0.2 0.2 {}
T {bias mirror} 100 230 0 0 0.3 0.3 {}
T {keeps MB noise off the gate} 215 440 0 0 0.2 0.2 {}
T {mirror diode, replica of 8 M1 fingers} 471 435 0 0 0.2 0.2 {}
T {28 kohm, under 0.1 dB at the gate} 575 270 0 0 0.2 0.2 {}
T {drain load} 1660 -530 0 0 0.3 0.3 {}
T {about 480 ohm de-Q
sets the gain and
damps the follower} 1635 -380 0 0 0.2 0.2 {}
T {tunes Ld to 2.44 GHz with the
drain's extracted capacitance} 1875 -380 0 0 0.2 0.2 {}
T {about 19 ohm on, small beside Rsh} 2091 -445 0 0 0.2 0.2 {}
T {Rsh1 to Rsh4 in parallel, 35 ohm at tt} 2060 -280 0 0 0.2 0.2 {}
N 60 -560 200 -560 {}
N 200 -560 540 -560 {}
N 540 -560 1000 -560 {}
N 1000 -560 1300 -560 {}
N 1300 -560 1620 -560 {}
N 1620 -560 1860 -560 {}
N 1860 -560 2060 -560 {}
N 60 480 200 480 {}
N 200 480 440 480 {}
N 200 -400 320 -400 {}
N 200 -280 320 -280 {}
N 140 -400 140 -340 {}
N 140 -340 140 -280 {}
N 140 -400 160 -400 {}
N 140 -280 160 -280 {}
N 200 -430 200 -560 {}
N 200 -370 200 -340 {}
N 200 -340 200 -310 {}
N 200 -250 200 -220 {}
N 200 -340 460 -340 {}
N 540 -400 660 -400 {}
N 540 -280 660 -280 {}
N 460 -400 460 -340 {}
N 460 -340 460 -280 {}
N 460 -400 500 -400 {}
N 460 -280 500 -280 {}
N 540 -430 540 -560 {}
N 540 -370 540 -340 {}
N 540 -340 540 -310 {}
N 540 -250 540 -220 {}
N 540 -340 760 -340 {}
N 760 -280 760 -160 {}
N 760 -160 760 -130 {}
N 760 -70 760 -50 {}
N 760 -160 960 -160 {}
N 1000 -160 1120 -160 {}
N 1000 -190 1000 -300 {}
N 1000 -300 1000 -370 {}
N 1000 -430 1000 -560 {}
N 880 -300 1000 -300 {}
N 1000 -130 1000 -20 {}
N 1000 -20 1480 -20 {}
N 1300 -320 1300 -560 {}
N 1300 -260 1300 -160 {}
N 1300 -160 1300 -130 {}
N 1300 -70 1300 -50 {}
N 1300 -160 1440 -160 {}
N 1480 -160 1600 -160 {}
N 1480 -130 1480 -20 {}
N 1480 -20 1480 110 {}
N 1480 140 1600 140 {}
N 60 140 560 140 {}
N 560 140 1300 140 {}
N 1300 140 1440 140 {}
N 1300 140 1300 170 {}
N 1300 230 1300 260 {}
N 1300 260 1480 260 {}
N 1480 170 1480 260 {}
N 1480 260 1480 320 {}
N 60 320 200 320 {}
N 200 320 360 320 {}
N 360 320 440 320 {}
N 440 320 560 320 {}
N 200 320 200 370 {}
N 200 430 200 480 {}
N 440 400 560 400 {}
N 440 370 440 320 {}
N 400 400 360 400 {}
N 360 400 360 320 {}
N 440 430 440 480 {}
N 560 320 560 260 {}
N 560 200 560 140 {}
N 1480 -190 1480 -300 {}
N 1480 -300 1620 -300 {}
N 1620 -300 1860 -300 {}
N 1860 -300 2060 -300 {}
N 2060 -300 2220 -300 {}
N 2220 -300 2380 -300 {}
N 2380 -300 2540 -300 {}
N 2540 -300 2660 -300 {}
N 1620 -460 1620 -560 {}
N 1620 -400 1620 -300 {}
N 1860 -460 1860 -560 {}
N 1860 -400 1860 -300 {}
N 2060 -480 2180 -480 {}
N 2060 -510 2060 -560 {}
N 2060 -450 2060 -420 {}
N 2060 -420 2220 -420 {}
N 2220 -420 2380 -420 {}
N 2380 -420 2540 -420 {}
N 2060 -420 2060 -390 {}
N 2060 -330 2060 -300 {}
N 2220 -420 2220 -390 {}
N 2220 -330 2220 -300 {}
N 2380 -420 2380 -390 {}
N 2380 -330 2380 -300 {}
N 2540 -420 2540 -390 {}
N 2540 -330 2540 -300 {}
C {devices/iopin.sym} 60 140 0 1 {name=p1 lab=gate}
C {devices/iopin.sym} 1480 320 1 0 {name=p2 lab=source}
C {devices/iopin.sym} 2660 -300 0 0 {name=p3 lab=drain}
C {devices/iopin.sym} 60 320 0 1 {name=p4 lab=iref}
C {devices/lab_pin.sym} 140 -340 0 0 {name=l42 sig_type=std_logic lab=low_gain_buffered}
C {devices/iopin.sym} 60 -560 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 60 480 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -220 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 400 -340 0 0 {name=l4 sig_type=std_logic lab=nlg}
C {devices/lab_pin.sym} 660 -400 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -280 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -220 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 660 -340 0 0 {name=l8 sig_type=std_logic lab=lgb}
C {devices/lab_pin.sym} 740 -310 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 900 -160 0 0 {name=l11 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1200 -20 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1280 -290 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1390 -160 0 0 {name=l16 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1600 -160 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 140 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 400 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 230 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 -480 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -480 0 0 {name=l23 sig_type=std_logic lab=nlg}
C {devices/lab_wire.sym} 2460 -420 0 0 {name=l24 sig_type=std_logic lab=shd}
C {devices/lab_pin.sym} 2040 -360 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 -360 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 -360 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -360 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 180 -400 0 0 {name=Mi1p W=2 L=0.15 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -280 0 0 {name=Mi1n W=1 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -400 0 0 {name=Mi2p W=4 L=0.15 nf=2 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -280 0 0 {name=Mi2n W=1 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 760 -310 0 0 {name=R3 W=0.69 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -100 0 0 {name=C3 W=30.0 L=30.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 -160 0 0 {name=M3 W=240 L=0.15 nf=120 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=Rdump W=5.73 L=1 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 880 -300 0 1 {name=p9 lab=dump}
T {M3's own supply, 4 units
in parallel, 32 ohm at tt} 1015 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -290 0 0 {name=R2 W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=C2 W=30.0 L=30.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -160 0 0 {name=M2 W=60 L=0.15 nf=30 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 140 0 0 {name=M1 W=268 L=0.26 nf=134 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=Cex W=4.47 L=4.47 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=Cb W=20.0 L=20.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MB W=16 L=0.26 nf=8 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 560 230 2 1 {name=Rg W=0.69 L=60 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1620 -430 2 1 {name=Rq W=5.73 L=8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -430 2 1 {name=Ct W=13.0 L=13.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -480 0 0 {name=Msh W=160 L=0.15 nf=80 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2060 -360 2 1 {name=Rsh1 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2220 -360 2 1 {name=Rsh2 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2380 -360 2 1 {name=Rsh3 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2540 -360 2 1 {name=Rsh4 W=5.73 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=Cv W=30.0 L=30.0 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l41 sig_type=std_logic lab=vss}
T {local vdd decoupling, 3.6 pF
keeps the route to lna_decap
from ringing with the core} 2140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 560 0 0 {name=MDs W=12 L=0.26 nf=6 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1480 530 0 1 {name=l90 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1440 560 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 560 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 590 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 560 0 0 {name=MDx W=4 L=0.26 nf=2 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l94 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1680 560 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 560 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l97 sig_type=std_logic lab=vss}
T {dummies in M1's rows between
M1 strips and vss, held off} 1440 640 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -340 0 0 {name=p5 lab=low_gain}
C {devices/ipin.sym} -900 -60 0 0 {name=p8 lab=enable}
N -900 -340 -840 -340 {}
N -900 -60 -840 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -400 0 0 {name=Mli1p W=0.42 L=2 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 -280 0 0 {name=Mli1n W=0.42 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -820 -400 -820 -340 {}
N -820 -340 -820 -280 {}
N -840 -340 -820 -340 {}
N -780 -370 -780 -340 {}
N -780 -340 -780 -310 {}
N -780 -340 -740 -340 {}
C {devices/lab_pin.sym} -840 -340 0 0 {name=l43 sig_type=std_logic lab=low_gain}
C {devices/lab_pin.sym} -740 -340 0 1 {name=l44 sig_type=std_logic lab=low_gain_inverse}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -780 -250 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -780 -280 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 -400 0 0 {name=Mli2p W=2 L=0.15 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 -280 0 0 {name=Mli2n W=1 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -520 -400 -520 -340 {}
N -520 -340 -520 -280 {}
N -540 -340 -520 -340 {}
N -480 -370 -480 -340 {}
N -480 -340 -480 -310 {}
N -480 -340 -440 -340 {}
C {devices/lab_pin.sym} -540 -340 0 0 {name=l49 sig_type=std_logic lab=low_gain_inverse}
C {devices/lab_pin.sym} -440 -340 0 1 {name=l50 sig_type=std_logic lab=low_gain_buffered}
C {devices/lab_pin.sym} -480 -430 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -250 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 -280 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 -120 0 0 {name=Men1p W=0.42 L=2 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 0 0 0 {name=Men1n W=0.42 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -820 -120 -820 -60 {}
N -820 -60 -820 0 {}
N -840 -60 -820 -60 {}
N -780 -90 -780 -60 {}
N -780 -60 -780 -30 {}
N -780 -60 -740 -60 {}
C {devices/lab_pin.sym} -840 -60 0 0 {name=l55 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} -740 -60 0 1 {name=l56 sig_type=std_logic lab=enable_inverse}
C {devices/lab_pin.sym} -780 -150 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -780 -120 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -780 30 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -780 0 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 -120 0 0 {name=Men2p W=2 L=0.15 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=Men2n W=1 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -520 -120 -520 -60 {}
N -520 -60 -520 0 {}
N -540 -60 -520 -60 {}
N -480 -90 -480 -60 {}
N -480 -60 -480 -30 {}
N -480 -60 -440 -60 {}
C {devices/lab_pin.sym} -540 -60 0 0 {name=l61 sig_type=std_logic lab=enable_inverse}
C {devices/lab_pin.sym} -440 -60 0 1 {name=l62 sig_type=std_logic lab=enable_buffered}
C {devices/lab_pin.sym} -480 -150 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -120 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 30 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 0 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -120 0 0 {name=Men3p W=2 L=0.15 nf=1 model=pfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=Men3n W=1 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
N -220 -120 -220 -60 {}
N -220 -60 -220 0 {}
N -240 -60 -220 -60 {}
N -180 -90 -180 -60 {}
N -180 -60 -180 -30 {}
N -180 -60 -140 -60 {}
C {devices/lab_pin.sym} -240 -60 0 0 {name=l67 sig_type=std_logic lab=enable_buffered}
C {devices/lab_pin.sym} -140 -60 0 1 {name=l68 sig_type=std_logic lab=power_down}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 30 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 0 0 1 {name=l72 sig_type=std_logic lab=vss}
T {power down} -800 -560 0 0 0.3 0.3 {}
T {input stages, under 1 nA
with a pin at 1.62 V
and vdd at 1.98 V} -760 -265 0 0 0.2 0.2 {}
T {full size, rails
for Mi1 and Moff} -460 -265 0 0 0.2 0.2 {}
T {high with enable low} -160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 580 0 0 {name=Moff W=4 L=0.15 nf=1 model=nfet_01v8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 550 0 1 {name=l73 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 640 580 0 0 {name=l74 sig_type=std_logic lab=power_down}
C {devices/lab_pin.sym} 680 610 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 580 0 1 {name=l76 sig_type=std_logic lab=vss}
T {holds the bias line under 50 mV
with 150 uA at ss_cold,
leaks well under 1 % of iref} 720 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 140 0 0 {name=Carm W=30.0 L=30.0 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 110 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2500 170 0 0 {name=l78 sig_type=std_logic lab=arm}
C {sky130_fd_pr/res_high_po.sym} 2500 260 0 0 {name=Rarm W=5.73 L=0.6 model=res_high_po spiceprefix=X mult=14}
C {devices/lab_pin.sym} 2500 230 0 1 {name=l79 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 2500 290 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 260 0 0 {name=l81 sig_type=std_logic lab=vss}
T {as large as Cv, so the
vdd resonance stays damped} 2540 120 0 0 0.2 0.2 {}
T {14 units of 5.73 um in parallel,
7.5 ohm at tt, near the
impedance of the route and Cv} 2540 245 0 0 0.2 0.2 {}
