Kakrel ac: transimpedance, bandwidth, stage poles and saturation margins after the trim search
.include $ROOT/benches/receiver.inc

* vectors made before the first analysis stay visible in every plot
.control
let zt_low = 0
let zt_mid = 0
let zt_high = 0
.endc

.include $ROOT/benches/trim_search.inc

.control

* saturation margins, dark and with 20 uA of steady light
show m : vds vdsat id l > saturation_dark.txt
alter iph dc = 20u
op
show m : vds vdsat id l > saturation_lit.txt
alter iph dc = 0
op

* transimpedance at three diode capacitances
alter cpd c = 150f
ac dec 40 1e5 3e9
let zt150 = mag(v(outp) - v(outn))
meas ac zt_150 find zt150 at=1e6
let zt_low = zt_150
alter cpd c = 450f
ac dec 40 1e5 3e9
let zt450 = mag(v(outp) - v(outn))
meas ac zt_450 find zt450 at=1e6
let zt_high = zt_450
alter cpd c = 300f
ac dec 40 1e5 1e10
let zt300 = mag(v(outp) - v(outn))
meas ac zt_300 find zt300 at=1e6
let zt_mid = zt_300
set wr_singlescale
set wr_vecnames
wrdata transimpedance.dat zt300
let corner_level = zt_mid / sqrt(2)
meas ac bw_hz when zt300 = corner_level fall=1

* stage poles, each the -3 dB point of one node-to-node ratio
let stage_in = mag(v(pd))
let stage_fe = mag(v(xdut.vfs) / v(pd))
let stage_pa1 = mag((v(xdut.o1p) - v(xdut.o1n)) / v(xdut.vfs))
let stage_pa2 = mag((v(outp) - v(outn)) / (v(xdut.o1p) - v(xdut.o1n)))
meas ac stage_in_low find stage_in at=1e6
meas ac stage_fe_low find stage_fe at=1e6
meas ac stage_pa1_low find stage_pa1 at=1e6
meas ac stage_pa2_low find stage_pa2 at=1e6
let stage_in_corner = stage_in_low / sqrt(2)
let stage_fe_corner = stage_fe_low / sqrt(2)
let stage_pa1_corner = stage_pa1_low / sqrt(2)
let stage_pa2_corner = stage_pa2_low / sqrt(2)
meas ac pole_in_hz when stage_in = stage_in_corner fall=1
meas ac pole_fe_hz when stage_fe = stage_fe_corner fall=1
meas ac pole_pa1_hz when stage_pa1 = stage_pa1_corner fall=1
meas ac pole_pa2_hz when stage_pa2 = stage_pa2_corner fall=1

let zt_kohm = zt_mid / 1000
let bw_mhz = bw_hz / 1e6
let zt_max = max(max(zt_low, zt_mid), zt_high)
let zt_min = min(min(zt_low, zt_mid), zt_high)
let zt_cpd_spread_pct = 100 * (zt_max - zt_min) / zt_mid
let pole_in_mhz = pole_in_hz / 1e6
let pole_fe_mhz = pole_fe_hz / 1e6
let pole_pa1_mhz = pole_pa1_hz / 1e6
let pole_pa2_mhz = pole_pa2_hz / 1e6
let gain_pa1 = stage_pa1_low
let gain_pa2 = stage_pa2_low
print zt_kohm bw_mhz zt_cpd_spread_pct
let trim_code = code
print pole_in_mhz pole_fe_mhz pole_pa1_mhz pole_pa2_mhz gain_pa1 gain_pa2 trim_code
.endc
.end
