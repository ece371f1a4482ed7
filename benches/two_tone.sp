safegain two-tone intermodulation in low gain
.include $ROOT/benches/harness.spice

* available power per tone (dBm)
.param pin_dbm=-40

* tones 1 MHz apart, so 1 us holds whole periods of them and of the IM3 products
* sources at the open-circuit peak
vtone1 src tone2 dc 0 sin(0 {2*sqrt(0.1*pow(10, pin_dbm/10))} 2.4400e9 0 0 0)
vtone2 tone2 0 dc 0 sin(0 {2*sqrt(0.1*pow(10, pin_dbm/10))} 2.4410e9 0 0 0)
rsrc src rfin 50
rmix rfout 0 500

vmode low_gain 0 {vdd}

xdut rfin rfout low_gain enable iref vdd vdd_buf 0 safegain

* tight tolerances, because the default reltol of 1e-3 moved the IM3 products by up to 0.4 dB
* at -40 dBm and 1.8 dB at -50 dBm
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(rfout) v(src)
* 82 steps a period, and the first 600 ns are left for M1's gate bias to settle through Rg
tran 5p 1.8u 0 5p
wrdata two_tone.txt v(rfout) v(src)
.endc
.end
