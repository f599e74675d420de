Kakrel limiting amplifier: input-referred offset and slice step

vdd vdd_la 0 {vdd}

* bench current, 20 uA out of vpla
rib vpla ibs 1k
cib ibs 0 2p
ib ibs 0 20u

* receiver outputs parked at their common mode, calibration done
vrx rx 0 1.26
rop rx outp 2k
ron rx outn 2k
vcal cal_done 0 {vdd}

* differential input across the coupling, so Rb only sets the common mode
vin lap lan dc 0

* slice code, sign-magnitude
vs3 slice3 0 0
vs2 slice2 0 0
vs1 slice1 0 0
vs0 slice0 0 0

* squelch off
vlos los 0 0
vsq squelch_en 0 0

xbias vdd_la 0 vpla vnla la_bias
xin vdd_la 0 outp outn cal_done lap lan vcm_la vnla la_input
xs1 vdd_la 0 lap lan o1p o1n vnla la_stage1
xslice vdd_la 0 vnla slice3 slice2 slice1 slice0 o1p o1n la_slice
xs2 vdd_la 0 o1p o1n o2p o2n vnla la_stage
xs3 vdd_la 0 o2p o2n o3p o3n vnla la_stage
xout vdd_la 0 o3p o3n vnla los squelch_en dout_p dout_n data la_out
cdp dout_p 0 100f
cdn dout_n 0 100f

.csparam vsup={vdd}

.option noopiter

* The kit runs in HSPICE mode, where every operating point, and every point of
* a .dc sweep, starts over with gmin stepping. So each threshold is searched
* with a few operating points. Steps of at most 3 mV at the nominal gain of 120
* find a sign change, then regula falsi narrows the bracket, halving it while
* both ends are saturated, until the output is within 1 mV of zero.
.control
save v(o3p) v(o3n)
set threshold_0 = 0
foreach code 0 1 2
  set guess = 0
  if $code = 1
    alter vs2 dc=$&vsup
    alter vs1 dc=$&vsup
    alter vs0 dc=$&vsup
    let start = $threshold_0 + 0.028
    set guess = "$&start"
  end
  if $code = 2
    alter vs3 dc=$&vsup
    let start = $threshold_0 - 0.028
    set guess = "$&start"
  end

  set x = $guess
  set have_low = 0
  set have_high = 0
  set last = 0
  repeat 16
    alter vin dc=$x
    op
    let diff = v(o3p) - v(o3n)
    set d = "$&diff"
    destroy all
    if abs($d) lt 0.001
      break
    end

    * bracket, Illinois weighting when one end is kept twice
    if $d lt 0
      set xl = $x
      set dl = $d
      set have_low = 1
      if ($last = -1) & ($have_high = 1)
        let half = $dh/2
        set dh = "$&half"
      end
      set last = -1
    else
      set xh = $x
      set dh = $d
      set have_high = 1
      if ($last = 1) & ($have_low = 1)
        let half = $dl/2
        set dl = "$&half"
      end
      set last = 1
    end

    * next point
    if $have_low + $have_high = 2
      if (abs($dl) gt 0.25) & (abs($dh) gt 0.25)
        let next = ($xl + $xh)/2
      else
        let next = $xl - $dl*($xh - $xl)/($dh - $dl)
      end
    else
      let step = $d/120
      if abs(step) gt 0.003
        let step = 0.003*$d/abs($d)
      end
      let next = $x - step
    end
    set x = "$&next"
  end
  set threshold_$code = $x
end

let la_offset_mv = $threshold_0*1000
let la_slice_step_mv = ($threshold_1 - $threshold_2)/14*1000
print la_offset_mv la_slice_step_mv
.endc

.end
