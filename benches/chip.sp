Kakrel chip: power-up, calibration, then 0 to 20 uA PRBS7 at 125 Mb/s
.include $ROOT/benches/powerup.inc

* light: a steady lit level for the swing, then the data
.param lit_start = 3.05u
.param prbs_start = 3.35u
isteady pd 0 PWL(0 0 {lit_start} 0 {lit_start+0.5n} 20u {lit_start+200n} 20u {lit_start+200.5n} 0)
.include $ROOT/benches/prbs7_light.inc

.csparam dark_at={release+90*period}
.csparam lit_at={lit_start+190n}
.csparam data_from={prbs_start}
.csparam data_to={prbs_start+1016n}
.csparam release_at={release}
.csparam clock_period={period}
.csparam half_supply={vdd/2}

.control
set num_threads=1
save v(outp) v(outn) v(cal_done) v(xchip.search) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(vdd) vdd#branch @ilight[current]
tran 0.5n 4.39u

let vdiff = v(outp) - v(outn)
meas tran done_at when v(cal_done)=$&half_supply rise=1
meas tran search_off when v(xchip.search)=$&half_supply fall=1

* The replica low-pass needs about 500 ns to settle once the half-step cell is off,
* and light during the search would be taken for offset.
if search_off > dark_at - 500n
  echo "Error: the search ended too late for the dark offset reading"
  quit 1
end
if done_at > dark_at
  echo "Error: cal_done rose after the dark offset reading"
  quit 1
end

meas tran dark_v find vdiff at=$&dark_at
meas tran lit_v find vdiff at=$&lit_at
let supply_power = -v(vdd) * vdd#branch
meas tran data_power avg supply_power from=$&data_from to=$&data_to

let cal_cycles = (done_at - release_at) / clock_period
let offset_mv = 1000 * abs(dark_v)
let swing_mv = 1000 * (lit_v - dark_v)
let power_mw = 1000 * data_power
print cal_cycles offset_mv swing_mv power_mw

set wr_singlescale
set wr_vecnames
wrdata eye.dat vdiff @ilight[current]
wrdata calibration.dat vdiff v(xchip.search) v(cal_done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
