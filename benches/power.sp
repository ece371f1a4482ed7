safegain idle currents in both gain modes
.include $ROOT/benches/harness.spice

rsrc rfin 0 50
rmix rfout 0 500

* mode pin through a 100 ohm driver
vmode mode 0 pulse(0 {vdd} 400n 1n 1n 1 2)
rmode mode low_gain 100

xdut rfin rfout low_gain enable iref vdd vdd_buf 0 safegain

.control
set num_threads=1
save i(vdd) i(vbuf) i(vref) v(vdd_ext) v(vdd_buf_ext) v(vref)
tran 0.5n 800n
let supply = -1000*(v(vdd_ext)*i(vdd) + v(vdd_buf_ext)*i(vbuf) + v(vref)*i(vref))
meas tran hg_power_mw avg supply from=300n to=400n
meas tran core_hg avg i(vdd) from=300n to=400n
meas tran core_lg avg i(vdd) from=700n to=800n
meas tran buffer_hg avg i(vbuf) from=300n to=400n
meas tran bias_hg avg i(vref) from=300n to=400n
let core_ma = -1000*core_hg
let core_lg_ma = -1000*core_lg
let buffer_ma = -1000*buffer_hg
let bias_ma = -1000*bias_hg
echo "core_ma = $&core_ma"
echo "core_ma = $&core_lg_ma"
echo "buffer_ma = $&buffer_ma"
echo "bias_ma = $&bias_ma"
echo "hg_power_mw = $&hg_power_mw"
.endc
.end
