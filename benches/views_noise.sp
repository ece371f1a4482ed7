safegain noise from several source admittances, both gain modes, for the noise parameters
.include $ROOT/benches/harness.spice

* source network
vsrc src 0 dc 0 ac 1
rsrc src series 50
lseries series rfin 1f
lshunt rfin 0 1m
cshunt rfin 0 0

* mixer resistance
* rquiet is noiseless, so the noise parameters are the IP's own. rload, the noisy load of the
* noise bench, stays open except in the last run.
rload rfout 0 1T
rquiet rfout 0 500 noisy=0

vmode low_gain 0 {vdd*mode}
.param mode=0

xdut rfin rfout low_gain enable iref vdd vdd_buf 0 safegain

* klu breaks .noise
.options sparse

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* source and load of each run
* 1f, 1m and 0 stand for a short or an open. The shunt inductor sits ahead of the dc block of
* lna_match and leaves the bias alone. The last run repeats the noise bench.
setplot const
compose source_r values 50 25 100 50 50 50 100 25 50
compose series_l values 1f 1f 1f 2n 1f 1f 1f 1n 1f
compose shunt_l values 1m 1m 1m 1m 1m 5n 1m 1m 1m
compose shunt_c values 0 0 0 0 1p 0 0.6p 0 0
compose load_quiet values 500 500 500 500 500 500 500 500 1T
compose load_noisy values 1T 1T 1T 1T 1T 1T 1T 1T 500
let run = 0

foreach mode 0 1
  alterparam mode=$mode
  reset
  let const.run = 0
  while run < length(source_r)
    alter rsrc = source_r[run]
    alter lseries = series_l[run]
    alter lshunt = shunt_l[run]
    alter cshunt = shunt_c[run]
    alter rquiet = load_quiet[run]
    alter rload = load_noisy[run]
    noise v(rfout) vsrc lin 31 2.3e9 2.6e9

    * element values as simulated, for the reduction
    setplot previous
    let resistance = inoise_spectrum*0 + @rsrc[resistance]
    let series_inductance = inoise_spectrum*0 + @lseries[inductance]
    let shunt_inductance = inoise_spectrum*0 + @lshunt[inductance]
    let shunt_capacitance = inoise_spectrum*0 + @cshunt[capacitance]
    let quiet_load = inoise_spectrum*0 + @rquiet[resistance]
    let noisy_load = inoise_spectrum*0 + @rload[resistance]
    let pin = inoise_spectrum*0 + @vmode[dc]
    set index = "$&run"
    wrdata noise_{$mode}_{$index}.txt inoise_spectrum resistance series_inductance shunt_inductance shunt_capacitance quiet_load noisy_load pin
    destroy all
    let const.run = run + 1
  end
end
.endc
.end
