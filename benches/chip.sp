Kakrel chip: power-up, calibration, then 0 to 20 uA PRBS7 at 125 Mb/s through the limiting amplifier
.include $ROOT/benches/powerup.inc
.include $ROOT/cells/kakrel_la.spice
.include $ROOT/cells/kakrel_chip.spice

* the amplifier's own supply comes up with vdd; squelch off, default codes
vddla vdd_la 0 PWL(0 0 {ramp} {vdd})
rsquelch squelch_en 0 1k
rslice3 slice3 0 1k
rslice2 slice2 0 1k
rslice1 slice1 0 1k
rslice0 slice0 0 1k
rth1 los_th1 0 1k
rth0 los_th0 0 1k

xchip vdd 0 vdd_la pd ibias clk rst_n outp outn t5 t4 t3 t2 t1 t0 cal_done
+ squelch_en slice3 slice2 slice1 slice0 los_th1 los_th0 dout_p dout_n data los kakrel_chip
cdoutp dout_p 0 100f
cdoutn dout_n 0 100f
cdata data 0 20f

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
.csparam los_judged_from={prbs_start+504n}

.control
set num_threads=1
save v(outp) v(outn) v(cal_done) v(xchip.search) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(vdd) vdd#branch @ilight[current]
+ v(data) v(los)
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

* los high while dark, at the end of the calibration, and low over the last 64 bits of the
* data. After the long dark of the calibration, los is given the lit step and the first 63
* bits to deassert. When it falls is not measured here.
meas tran los_dark_v find v(los) at=$&dark_at
meas tran los_data_v max v(los) from=$&los_judged_from to=$&data_to
let los_dark = los_dark_v gt half_supply
let los_during_data = los_data_v gt half_supply
print los_dark los_during_data

let cal_cycles = (done_at - release_at) / clock_period
let offset_mv = 1000 * abs(dark_v)
let swing_mv = 1000 * (lit_v - dark_v)
let power_mw = 1000 * data_power
print cal_cycles offset_mv swing_mv power_mw

set wr_singlescale
set wr_vecnames
wrdata eye.dat vdiff @ilight[current]
wrdata data.dat @ilight[current] v(data)
wrdata calibration.dat vdiff v(xchip.search) v(cal_done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
