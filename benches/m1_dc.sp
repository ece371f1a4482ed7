safegain M1 in its cell, dc sweep for its cubic term
* core in high gain, source grounded
vdd vdd 0 {vdd}
vdrain drain vdd 0
vref vref 0 {vdd}
iref vref iref 150u
vgate gate 0 0.7

venable enable_drive 0 {vdd}
renable enable_drive enable 100

xcore gate 0 drain iref 0 enable vdd dump 0 lna_core

.control
set num_threads=1
save i(vdrain)
dc vgate 0.6 1.0 0.001
wrdata m1_dc.txt i(vdrain)
.endc
.end
