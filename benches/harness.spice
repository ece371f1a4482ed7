* top level and coil model
.include $ROOT/spice/coil.spice
.include $ROOT/spice/safegain.spice

* supplies through 1 nH of feed
vdd vdd_ext 0 {vdd}
lvdd vdd_ext vdd 1n
vbuf vdd_buf_ext 0 {vdd}
lbuf vdd_buf_ext vdd_buf 1n

* reference current
vref vref 0 {vdd}
iref vref iref 150u

* mixer input capacitance, the 500 ohm is set in each deck (resistor or port reference)
cmix rfout 0 150f
