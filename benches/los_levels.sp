Kakrel los_levels: loss-of-signal assert and deassert levels at slice -7, 0 and +7
* The coupling and the detector's own high-pass are taken as ideal, and the light as
* a symmetric square wave between 0 and Ipp, which puts +-Zt Ipp / 2 on lap and lan
* about vcm_la. Bench sources drive lap and lan, the main rectifier's inputs and,
* for the decisions, the main filter node; the replica path, the reference filter
* and the comparator with its hysteresis run free. All in one transient, slow
* enough to be quasi-static where the levels are read.

* receiver from its cells, without the comparator and its interface, which do not
* bear on the transimpedance
vdd vdd 0 {vdd}
ib 0 ibsrc 20u
ribp ibsrc 0 100meg
ribs ibsrc ibias 1k
cib ibias 0 2p
xrbias vdd 0 ibias vbp vsink vcg vinr ila bias
xrx vdd 0 pd vinr vcg vsink vfs vfr_lp rx_pair
xdac vdd 0 vbp pd vinr s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b hs hsb trim_dac
xpa1 vdd 0 vfr_lp vfs ro1p ro1n ibias postamp1
xpa2 vdd 0 ro1p ro1n outp outn ibias postamp2
cpd pd 0 300f
rpd pd 0 10k
cloadp outp 0 100f
cloadn outn 0 100f

* trim DAC at its middle code (100000), search done
vs5 s5 0 {vdd}
vs5b s5b 0 0
vs4 s4 0 0
vs4b s4b 0 {vdd}
vs3 s3 0 0
vs3b s3b 0 {vdd}
vs2 s2 0 0
vs2b s2b 0 {vdd}
vs1 s1 0 0
vs1b s1b 0 {vdd}
vs0 s0 0 0
vs0b s0b 0 {vdd}
vhs hs 0 0
vhsb hsb 0 {vdd}

.param rise = 1n
.param u_top = 0.4
.param d_top = 0.08
.param y_top = 0.015

* limiting amplifier, stages 1 and 2 and the slice DAC, with the detector; stage 3
* is left out, since its gates load o2 only at speed
vddla vdd_la 0 {vdd}
vdone cal_done 0 {vdd}
xbias vdd_la 0 ila vnla la_bias
* The coupling sees the receiver through buffers, so the forced lap and lan do not
* load its output through the coupling capacitors.
bbufferp inp 0 v = v(outp)
bbuffern inn 0 v = v(outn)
xin vdd_la 0 inp inn cal_done lap lan vcm_la vnla la_input
xs1 vdd_la 0 lap lan o1p o1n vnla la_stage1
xslice vdd_la 0 vnla slice3 slice2 slice1 slice0 o1p o1n la_slice
xs2 vdd_la 0 o1p o1n o2p o2n vnla la_stage
vth1 los_th1 0 0
vth0 los_th0 0 0
xlos vdd_la 0 o2p o2n vcm_la vnla ila los_th1 los_th0 los los_detect

* receiver: in the operating point, bench feedback from the output to the photocurrent
* brings the output within a few millivolts of balance, as the calibration would. The
* photocurrent is then held, and -1 and +1 uA about it follow, 700 ns each.
bsense sense 0 v = v(outp, outn)
vtrack track 0 pwl(0 1 1n 1 {1n+rise} 0)
strack sense held track 0 sample
ctrack held 0 1p
vstep step 0 pwl(0 0 10n 0 {10n+rise} -1 700n -1 {700n+rise} 1)
bphoto pd 0 i = -1e-3 * v(held) + 1e-6 * v(step)

* decisions: the operating point has a strong signal, with the main filter node just
* above the reference level, which is held from 10 ns. The node then ramps down
* through the held level until los rises, the reference settles in its other state
* and is held again at 1250 ns, and the node moves over in 80 ns and ramps back up.
* A step in place of that move would kick the reference through the comparator
* pair's gates. Each ramp slows from 100 to 5 mV/us within 7 mV of a point 2 mV below
* the held level, where the comparator's offset puts its threshold, so that the
* comparator's own slew adds no more than about a millivolt.
vdirection direction 0 pwl(0 0 20n 0 {20n+rise} -1 1000n -1 {1000n+rise} 0 1350n 0 {1350n+rise} 1 2300n 1 {2300n+rise} 0)
bramp 0 ramp i = 1p * v(direction) * (5e3 + 9.5e4 * min(1, 2.04e4 * (y_top + v(ramp) + 2m) * (y_top + v(ramp) + 2m)))
+ * (v(direction) < 0 ? (v(ramp) > -2 * y_top ? 1 : 0) : (v(ramp) < 0 ? 1 : 0))
cramp ramp 0 1p
rramp ramp 0 1e12
vblend blend 0 pwl(0 0 1260n 0 1340n 1)
vhand hand 0 pwl(0 0 2300n 0 2310n 1)
bcopy refcopy 0 v = v(xlos.mr)
vhold1 hold1 0 pwl(0 1 10n 1 {10n+rise} 0)
vhold2 hold2 0 pwl(0 1 1250n 1 {1250n+rise} 0)
shold1 refcopy reflow hold1 0 sample
shold2 refcopy refhigh hold2 0 sample
chold1 reflow 0 1p
chold2 refhigh 0 1p
.model sample sw vt=0.5 vh=0 ron=100 roff=1e15

* rectifier, from 2300 ns: the main rectifier's inputs sit at vb +-u and vb -+u, and
* the mean of the two levels is the filter's settled level for a square wave of +-u.
* The main filter node copies the divider's output, so the filter's resistor carries
* no current, and u ramps from +u_top to -u_top, which takes los through one assert
* and one deassert.
vu u 0 pwl(0 {u_top} 2320n {u_top} 2720n {-u_top})
bforcehp xlos.hpp 0 v = v(xlos.vb) + v(u)
bforcehn xlos.hpn 0 v = v(xlos.vb) - v(u)
bforcefm xlos.fm 0 v = v(hand) * v(xlos.mm)
+ + (1 - v(hand)) * ((1 - v(blend)) * v(reflow) + v(blend) * v(refhigh) + y_top + v(ramp))

* stages, beside the decisions: slice codes 0, -7 and +7 from 0, 450 and 900 ns,
* and at each +d then -d, 200 ns each; (o2(d) - o2(-d)) / 4 is the swing that
* reaches the high-pass on each side
vslice3 slice3 0 pwl(0 0 450n 0 {450n+rise} {vdd} 900n {vdd} {900n+rise} 0)
vslice2 slice2 0 pwl(0 0 450n 0 {450n+rise} {vdd})
vslice1 slice1 0 pwl(0 0 450n 0 {450n+rise} {vdd})
vslice0 slice0 0 pwl(0 0 450n 0 {450n+rise} {vdd})
vd d 0 pwl(0 0 20n 0 220n {d_top} 230n 0 240n 0 440n {-d_top} 450n 0
+ 470n 0 670n {d_top} 680n 0 690n 0 890n {-d_top} 900n 0
+ 920n 0 1120n {d_top} 1130n 0 1140n 0 1340n {-d_top} 1350n 0)
bforcep lap 0 v = v(vcm_la) + v(d) / 2
bforcen lan 0 v = v(vcm_la) - v(d) / 2

.options klu
.csparam u_top = {u_top}
.csparam y_top = {y_top}
.csparam d_top = {d_top}

.control
* vectors made before the first analysis stay visible in every plot
let zt = 0
let vbias = 0
let level_assert = 0
let level_deassert = 0
let ref_low = 0
let ref_high = 0
let u_assert = -1
let u_deassert = -1

save v(outp) v(outn) v(held) v(xlos.mm) v(xlos.vb) v(o2p) v(o2n) v(los) v(reflow) v(refhigh) v(ramp)
tran 2n 2730n 0 10n

* transimpedance, +-1 uA about the balanced output
let vout = v(outp) - v(outn)
meas tran out_minus find vout at=690n
meas tran out_plus find vout at=1390n
meas tran out_balance find v(held) at=5n
let zt = (out_plus - out_minus) / 2u
let zt_kohm = zt / 1000
let balance_ua = -1000 * out_balance
print zt_kohm balance_ua

meas tran vb_at find v(xlos.vb) at=1200n
meas tran held_low find v(reflow) at=1200n
meas tran held_high find v(refhigh) at=2250n
meas tran t_assert when v(los)=0.9 rise=1 from=20n to=1000n
meas tran t_deassert when v(los)=0.9 fall=1 from=1350n to=2300n
meas tran ramp_assert find v(ramp) at=t_assert
meas tran ramp_deassert find v(ramp) at=t_deassert
let vbias = vb_at
let ref_low = held_low
let ref_high = held_high
let level_assert = held_low + y_top + ramp_assert - vb_at
let level_deassert = held_high + y_top + ramp_deassert - vb_at

* uniform 2 ns samples from here on
linearize v(xlos.mm) v(o2p) v(o2n)
let points = 101
let level = v(xlos.mm)
let o2d = v(o2p) - v(o2n)

* settled filter level for +-u, against u
let mean_level = vector(101)
let k = 0
while k < points
  let mean_level[$&k] = (level[1260 - $&k] + level[1260 + $&k]) / 2 - vbias
  let k = k + 1
end
let u_step = u_top / 100

let target = level_assert
let k = 1
while k < points
  if mean_level[$&k] ge target
    let f = (target - mean_level[$&k - 1]) / (mean_level[$&k] - mean_level[$&k - 1])
    let u_assert = u_step * ($&k - 1 + f)
    break
  end
  let k = k + 1
end
let target = level_deassert
let k = 1
while k < points
  if mean_level[$&k] ge target
    let f = (target - mean_level[$&k - 1]) / (mean_level[$&k] - mean_level[$&k - 1])
    let u_deassert = u_step * ($&k - 1 + f)
    break
  end
  let k = k + 1
end
if u_assert < 0 or u_deassert < 0
  echo "Error: a decision level lies outside the rectifier's ramp"
  quit 1
end

* each slice code: the swing reaching the high-pass against d, then the light,
* Ipp = 2 d / Zt
let d_step = d_top / 100
foreach start 10 235 460
  let first = $start
  let swing = (o2d[$&first, $&first + 100] - o2d[$&first + 110, $&first + 210]) / 4

  let d_assert = -1
  let target = u_assert
  let k = 1
  while k < points
    if swing[$&k] ge target
      let f = (target - swing[$&k - 1]) / (swing[$&k] - swing[$&k - 1])
      let d_assert = d_step * ($&k - 1 + f)
      break
    end
    let k = k + 1
  end
  let d_deassert = -1
  let target = u_deassert
  let k = 1
  while k < points
    if swing[$&k] ge target
      let f = (target - swing[$&k - 1]) / (swing[$&k] - swing[$&k - 1])
      let d_deassert = d_step * ($&k - 1 + f)
      break
    end
    let k = k + 1
  end
  if d_assert < 0 or d_deassert < 0
    echo "Error: a decision lies outside the stages' ramp"
    quit 1
  end

  let los_assert_ua = 2e6 * d_assert / zt
  let los_deassert_ua = 2e6 * d_deassert / zt
  let los_hysteresis_db = 20 * log10(d_deassert / d_assert)
  print los_assert_ua los_deassert_ua los_hysteresis_db
end

* rectified level and both reference levels against light, slice 0
let swing = (o2d[10, 110] - o2d[120, 220]) / 4
let light_ua = 2e6 * d_step * vector(101) / zt
let rectified = vector(101)
let k = 0
while k < points
  let position = swing[$&k] / u_step
  let index = floor(position)
  if index < 0
    let index = 0
  end
  if index > 99
    let index = 99
  end
  let f = position - index
  let rectified[$&k] = vbias + mean_level[$&index] + f * (mean_level[$&index + 1] - mean_level[$&index])
  let k = k + 1
end
let reference_low = ref_low + 0 * light_ua
let reference_high = ref_high + 0 * light_ua
setscale light_ua
set wr_singlescale
set wr_vecnames
wrdata los_levels.dat rectified reference_low reference_high
.endc
.end
