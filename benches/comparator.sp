* comparator with its clock gate

.param dv = 1m

* supplies, split to measure each block
Vcmp vddc 0 {vdd}
Vif vddi 0 {vdd}
Vgnd vssc 0 0

* clock, enable and logic levels
Vclk clksrc 0 PULSE({vdd} 0 5n 100p 100p 9.9n 20n)
Rclk clksrc clk 50
Ven cmp_en 0 PWL(0 {vdd} 236n {vdd} 236.1n 0)
Vtrim trim 0 PWL(0 0 100n 0 100.1n {vdd} 180n {vdd} 180.1n 0)

* input: +-dv about the threshold, alternating each cycle, common mode 1.3 V, then 1.1 V, then 1.45 V
Vseq seq 0 dc 0 ac 1 PULSE({-dv} {dv} 17n 200p 200p 19.8n 40n)
Vcm cm 0 PWL(0 1.3 77n 1.3 77.2n 1.1 157n 1.1 157.2n 1.45)

* threshold search: a preset cycle, then a trial value from 17 ns
Vmode mode 0 0
Vpre pre 0 0
Vtrial trial 0 0
Vcenter center 0 0
Bd vd 0 V = v(mode) > 0.5 ? (time < 17n ? v(pre) : v(trial)) : v(seq) + v(center)

* postamp2 output, 1.87 kOhm and 100 fF per side
Bp srcp 0 V = v(cm) + 0.5*v(vd)
Bn srcn 0 V = v(cm) - 0.5*v(vd)
Rp srcp nodep 1.87k
Rn srcn noden 1.87k
Cp nodep 0 100f
Cn noden 0 100f

* pin currents for the input capacitance
Vmp nodep inp 0
Vmn noden inn 0

* The clock gate's schematic is read in for configurations that do not list cal_if.
* One that lists it drops this copy.
.include $ROOT/cells/cal_if.spice
Xif vddi 0 clk cmp_en trim trim trim trim trim trim trim ck s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b hs hsb cal_if
Xcmp vddc vssc inp inn ck q qb comparator

* DAC switch gates, 3 fF per unit
Cl5 s5 0 96f
Cl5b s5b 0 96f
Cl4 s4 0 48f
Cl4b s4b 0 48f
Cl3 s3 0 24f
Cl3b s3b 0 24f
Cl2 s2 0 12f
Cl2b s2b 0 12f
Cl1 s1 0 6f
Cl1b s1b 0 6f
Cl0 s0 0 3f
Cl0b s0b 0 3f
Clh hs 0 1.5f
Clhb hsb 0 1.5f

.control
save v(vddc) v(inp) i(vmp) v(ck) v(q) v(qb) i(vcmp) i(vif) i(vgnd)
save v(s5) v(s5b) v(s4) v(s4b) v(s3) v(s3b) v(s2) v(s2b) v(s1) v(s1b) v(s0) v(s0b) v(hs) v(hsb)

* decision threshold by bisection, after a preset cycle each way
* Values cross analyses as shell variables, because every tran opens a new plot.
alter vmode dc = 1
set side = 0
foreach preset -20m 20m
  alter vpre dc = $preset
  set lo = -20m
  set hi = 20m
  repeat 12
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alter vtrial dc = $mid
    tran 5p 35.05n 0 100p
    let qv = v(q)[length(v(q)) - 1] - v(vddc)[0]/2
    if qv > 0
      set hi = $mid
    else
      set lo = $mid
    end
    destroy all
  end
  let th = ($lo + $hi)/2
  set th$side = "$&th"
  set side = 1
end
let offset = ($th0 + $th1)/2
set offset = "$&offset"
let hyst = abs($th1 - $th0)
set hyst = "$&hyst"

* clocked run about the threshold
alter vmode dc = 0
alter vcenter dc = $offset
tran 5p 340n 0 100p
linearize
let dt = 5p
let hv = v(vddc)[0]/2

* decisions, resolution time and hold through the reset phase, cycles 1 to 11
let pos = 1
let neg = 0
let tres = 0
let holderr = 0
let k = 0
while k < 12
  let i0 = floor((5.05n + k*20n)/dt + 0.5)
  let i1 = floor((15.05n + k*20n)/dt + 0.5)
  let tck = i0*dt + mean(v(ck)[i0,i1] lt hv)*(i1 - i0 + 1)*dt
  let qend = v(q)[i1] gt hv
  if k - 2*floor(k/2) > 0.5
    let tq = i0*dt + mean(v(q)[i0,i1] lt hv)*(i1 - i0 + 1)*dt
    if qend < pos
      let pos = qend
    end
  else
    let tq = i0*dt + mean(v(q)[i0,i1] gt hv)*(i1 - i0 + 1)*dt
    if qend > neg
      let neg = qend
    end
  end
  if k > 0
    if tq - tck > tres
      let tres = tq - tck
    end
  end
  if k < 11
    let qnext = v(q)[i1 + floor(9.9n/dt)] gt hv
    if qnext <> qend
      let holderr = holderr + 1
    end
  end
  let k = k + 1
end

* energy and peak tail current over cycles 1 to 3
let j0 = floor(15.05n/dt + 0.5)
let j1 = floor(75.05n/dt + 0.5)
let ecmp = -mean(i(vcmp)[j0,j1])*2*hv*20n
let eclk = -mean(i(vif)[j0,j1])*2*hv*20n
let ipeak = vecmax(i(vgnd)[j0,j1])

* trim drivers, every input steps at 100 ns and 180 ns
let r0 = floor(100n/dt + 0.5)
let r1 = floor(110n/dt + 0.5)
let f0 = floor(180n/dt + 0.5)
let f1 = floor(190n/dt + 0.5)
let n = r1 - r0 + 1
let dtrim = 0
foreach out s5 s4 s3 s2 s1 s0 hs s5b s4b s3b s2b s1b s0b hsb
  let up = mean(v($out)[r0,r1] lt hv)
  let down = mean(v($out)[f0,f1] gt hv)
  if v($out)[r1] lt hv
    let up = mean(v($out)[r0,r1] gt hv)
    let down = mean(v($out)[f0,f1] lt hv)
  end
  if up > dtrim
    let dtrim = up
  end
  if down > dtrim
    let dtrim = down
  end
end
let dtrim = dtrim*n*dt - 50p

* idle after the enable falls at 236 ns
let ckmax = vecmax(v(ck)[floor(237n/dt + 0.5),floor(340n/dt + 0.5)])
let idlecmp = -mean(i(vcmp)[floor(260n/dt + 0.5),floor(340n/dt + 0.5)])
let idle = -mean(i(vcmp)[floor(260n/dt + 0.5),floor(340n/dt + 0.5)] + i(vif)[floor(260n/dt + 0.5),floor(340n/dt + 0.5)])

echo "decide_pos = $&pos"
echo "decide_neg = $&neg"
echo "hold_errors = $&holderr"
let x = tres*1e9
echo "t_decide_ns = $&x"
let x = ecmp*1e12
echo "cmp_energy_pj = $&x"
let x = eclk*1e12
echo "clk_energy_pj = $&x"
let x = ipeak*1e6
echo "tail_peak_ua = $&x"
let x = dtrim*1e9
echo "trim_delay_ns = $&x"
let x = ckmax*1e3
echo "ck_idle_mv = $&x"
let x = idle*1e9
echo "idle_na = $&x"
let x = idlecmp*1e9
echo "cmp_idle_na = $&x"
let x = $offset*1e3
echo "offset_mv = $&x"
let x = $hyst*1e3
echo "hysteresis_mv = $&x"

* input capacitance per pin with the clock held low
ac lin 1 100meg 100meg
let x = imag(i(vmp)/v(inp))/(2*pi*100meg)*1e15
echo "cin_ff = $&x"
.endc

.end
