safegain low gain over the supply feed
.include $ROOT/benches/harness.spice

* feed sweep, no feed and then per_decade points a decade from feed_start to feed_stop
.param feed_start=10p feed_stop=1n per_decade=20
.csparam feed_start={feed_start}
.csparam feed_stop={feed_stop}
.csparam per_decade={per_decade}

vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

vmode low_gain 0 {vdd}

xdut rfin rfout low_gain enable iref vdd vdd_buf 0 safegain

.control
set num_threads=1
set numdgt=10
let Rbase=50
let steps = floor(per_decade*log10(feed_stop/feed_start) + 0.5)
print steps > feeds.txt

* the same inductance on vdd and on vdd_buf, one s2p file a feed
let index = 0
while index < steps + 2
  let feed = 0
  if index > 0
    let feed = feed_start*10^((index - 1)/per_decade)
  end
  alter lvdd = $&feed
  alter lbuf = $&feed
  sp lin $&channels $&band_start_hz $&band_stop_hz
  wrs2p lg_{$&index}.s2p
  print feed >> feeds.txt
  let index = index + 1
end
.endc
.end
