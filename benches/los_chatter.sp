Kakrel los_chatter: los transitions on slow ramps of the modulation, with noise
* The amplifier's stages 1 to 3 and the detector, at slice 0 and default los_th, fed
* from a source like the receiver's output: 1.3 V common mode, 2 kOhm and 100 fF a
* side. The light is PRBS7 at 125 Mb/s whose swing at the receiver's output ramps
* from 70 down to 10 mV and back up, about a fixed mean, slowly where the receiver's
* levels sit across the corners (26 to 30 mV for the assert, 33 to 48 mV for the
* deassert). The noise is 3.5 mV rms differential, the receiver's largest output
* noise over the corners from its noise bench. It is drawn once a bit, between the
* bit edges, and smoothed over 1 ns, which puts it in the band of the data at four
* times the receiver's own density. The amplifier's own noise is far below it and
* is left out.

.param swing_high = 0.07
.param swing_low = 0.01
.param noise_rms = 3.5m

* limiting amplifier and detector
vddla vdd_la 0 {vdd}
vdone cal_done 0 {vdd}
iila ila 0 20u
xbias vdd_la 0 ila vnla la_bias
xin vdd_la 0 outp outn cal_done lap lan vcm_la vnla la_input
xs1 vdd_la 0 lap lan o1p o1n vnla la_stage1
xslice vdd_la 0 vnla 0 0 0 0 o1p o1n la_slice
xs2 vdd_la 0 o1p o1n o2p o2n vnla la_stage
xs3 vdd_la 0 o2p o2n o3p o3n vnla la_stage
xlos vdd_la 0 o2p o2n vcm_la vnla ila 0 0 los los_detect

* PRBS7 from 24 ns, back to back; the operating point sits at its mean
.include $ROOT/benches/light_pattern.inc
xp0 pattern light_pattern prbs_start=24n
xp1 pattern light_pattern prbs_start=1040n
xp2 pattern light_pattern prbs_start=2056n
xp3 pattern light_pattern prbs_start=3072n
xp4 pattern light_pattern prbs_start=4088n
xp5 pattern light_pattern prbs_start=5104n
xp6 pattern light_pattern prbs_start=6120n
xp7 pattern light_pattern prbs_start=7136n
rpattern pattern 0 1

* swing: held 1.1 us, down to 10 mV over 3.1 us, up to 70 mV over 3 us
vswing swing 0 pwl(0 {swing_high} 1.1u {swing_high} 1.5u 34m 3.9u 22m 4.2u {swing_low} 4.55u 30m 6.95u 52m 7.2u {swing_high})

* receiver-like source; the pattern node reads -20 uV for a lit bit
vnoise noise 0 dc 0 trrandom(2 8n 28n {noise_rms} 0)
rnoise noise noisef 1k
cnoise noisef 0 1p
bsource signal 0 v = v(swing) * (time < 24n ? 0 : -5e4 * v(pattern) - 0.5) + v(noisef)
bsourcep srcp 0 v = 1.3 + v(signal) / 2
bsourcen srcn 0 v = 1.3 - v(signal) / 2
rsourcep srcp outp 2k
rsourcen srcn outn 2k
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(los) v(swing)
tran 1n 7.25u 0 2n

* transitions counted at every time point, so a glitch of any length counts
meas tran los_before find v(los) at=1.09u
let above = v(los) gt 0.9
let points = length(above)
let change = abs(above[1, points - 1] - above[0, points - 2])
let t = time[1, points - 1]
let falling_window = (t ge 1.1u) and (t lt 4.2u)
let rising_window = t ge 4.2u
let los_transitions = mean(change * falling_window) * (points - 1)
print los_transitions
let los_transitions = mean(change * rising_window) * (points - 1)
print los_transitions
meas tran los_low_end find v(los) at=4.2u
meas tran los_high_end find v(los) at=7.2u

set wr_singlescale
set wr_vecnames
wrdata chatter.dat v(swing) v(los)
.endc
.end
