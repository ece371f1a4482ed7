safegain noise figure, high gain, channel centres
.include $ROOT/benches/harness.spice

vsrc src 0 dc 0 ac 1
rsrc src rfin 50
rmix rfout 0 500

vmode low_gain 0 0

xdut rfin rfout low_gain enable iref vdd vdd_buf 0 safegain

* klu breaks .noise
.options sparse

.control
set num_threads=1
noise v(rfout) vsrc lin $&channels $&band_start_hz $&band_stop_hz
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
