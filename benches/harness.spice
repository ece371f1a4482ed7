* band and channels, read by safegain.band too
* .control sees parameters only as the vectors that .csparam makes
.param band_start_hz=2.405e9 band_stop_hz=2.48e9 channels=16
.csparam band_start_hz={band_start_hz}
.csparam band_stop_hz={band_stop_hz}
.csparam channels={channels}

* top level and coil model
.include $ROOT/spice/coil.spice
.include $ROOT/spice/safegain.spice

* supplies through 1 nH of feed
vdd vdd_ext 0 {vdd}
lvdd vdd_ext vdd 1n
vbuf vdd_buf_ext 0 {vdd}
lbuf vdd_buf_ext vdd_buf 1n

* enable held high by a driver with a supply and resistance of its own
.param enable_level=1
venable enable_drive 0 {vdd*enable_level}
renable enable_drive enable 100

* reference current
vref vref 0 {vdd}
iref vref iref 150u

* mixer input capacitance, the 500 ohm is set in each deck (resistor or port reference)
cmix rfout 0 150f
