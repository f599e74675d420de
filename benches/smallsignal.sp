Kakrel small signal: trim search by operating points, then ac and noise
.include $ROOT/cells/kakrel_analog.spice

vdd vdd 0 {vdd}

* bench bias current
ib 0 ibsrc 20u
ribp ibsrc 0 100meg
ribs ibsrc ibias 1k
cib ibias 0 2p

* clock parked high, comparator idle
vclk clksrc 0 {vdd}
rclk clksrc clk 50

* logic outputs from bench sources
ven ensrc 0 0
ren ensrc cmp_en 1k
vsearch searchsrc 0 {vdd}
rsearch searchsrc search 1k
vt5 t5src 0 0
rt5 t5src t5 1k
vt4 t4src 0 0
rt4 t4src t4 1k
vt3 t3src 0 0
rt3 t3src t3 1k
vt2 t2src 0 0
rt2 t2src t2 1k
vt1 t1src 0 0
rt1 t1src t1 1k
vt0 t0src 0 0
rt0 t0src t0 1k

xdut vdd 0 pd ibias clk cmp_en search t5 t4 t3 t2 t1 t0 cmp outp outn kakrel_analog

* bench photodiode
cpd pd 0 300f
rpd pd 0 10k
iph pd 0 dc 0 ac 1

cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1
* KLU gives wrong .noise results
option sparse
* vectors made before the first analysis stay visible in every plot
let high = 0
let code = 0
let bit = 5
let trial = 0
let level = 0
let offset_before = 0
let offset_after = 0
let zt_low = 0
let zt_mid = 0
let zt_high = 0

* search with the half-step cell on
op
let high = v(vdd)
alter vt5 dc = high
op
let offset_before = v(outp) - v(outn)
alter vt5 dc = 0
while bit >= 0
  let trial = code + 2^bit
  foreach k 5 4 3 2 1 0
    let level = high * (floor(trial / 2^$k) % 2)
    alter vt$k dc = level
  end
  op
  if v(outp) - v(outn) > 0
    let code = trial
  end
  let bit = bit - 1
end
foreach k 5 4 3 2 1 0
  let level = high * (floor(code / 2^$k) % 2)
  alter vt$k dc = level
end
alter vsearch dc = 0
op
let offset_after = v(outp) - v(outn)
echo "trim code $&code, offset before trim $&offset_before V, after trim $&offset_after V"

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
print pole_in_mhz pole_fe_mhz pole_pa1_mhz pole_pa2_mhz gain_pa1 gain_pa2

* input-referred noise, 10 kHz to 100 MHz
noise v(outp, outn) iph dec 50 1e4 100e6 1
let in_rms_na = 1e9 * onoise_total / zt_mid
print in_rms_na
print all > noise_contributions.txt
.endc
.end
