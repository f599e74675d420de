Kakrel sensitivity: 0 to 2 uA PRBS7 at 125 Mb/s, decided by the limiting amplifier after the trim search
.include $ROOT/benches/la_chain.inc
.include $ROOT/benches/light_pattern.inc

.param prbs_start = 4n

* The pattern's mean (1 uA) is on from the transient's operating point, so the
* coupling starts settled, and the pattern replaces it at the first bit.
xpattern pattern light_pattern prbs_start={prbs_start}
rpattern pattern 0 1
imean pd 0 dc 0
bsignal pd 0 I = -0.1 * v(pattern) - 1u * (time >= {prbs_start})

.csparam stop_at={prbs_start+1048n}
.csparam data_from={prbs_start+24n}
.csparam data_to={prbs_start+1016n}

.include $ROOT/benches/trim_search.inc

.control
alter imean dc = 1u
* KLU is only unsafe for .noise
option klu
save v(pattern) v(data) v(dout_p) v(dout_n) v(xla.o3p) v(xla.o3n) v(los) v(vdd_la) i(vddla)
tran 1n $&stop_at

let dout = v(dout_p) - v(dout_n)
meas tran dout_max max dout from=$&data_from to=$&data_to
meas tran dout_min min dout from=$&data_from to=$&data_to
let la_power = -v(vdd_la) * i(vddla)
meas tran la_power_w avg la_power from=$&data_from to=$&data_to
meas tran los_max max v(los) from=$&data_from to=$&data_to
let dout_swing_mv = 1000 * (dout_max - dout_min)
let la_power_mw = 1000 * la_power_w
let los_during_data_v = los_max
print dout_swing_mv la_power_mw los_during_data_v

let light = -v(pattern)
let stage3 = v(xla.o3p) - v(xla.o3n)
set wr_singlescale
set wr_vecnames
wrdata sensitivity.dat light v(data) stage3 dout
.endc
.end
