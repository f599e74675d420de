Kakrel cal_if: trim-bit driver delay and edges into the trim DAC switches

vdd vdd 0 {vdd}

* the trim DAC with its bias cell, the comparator on ck
.include $ROOT/cells/bias.spice
.include $ROOT/cells/trim_dac.spice
.include $ROOT/cells/comparator.spice

ib 0 ibias 20u
xbias vdd 0 ibias vbp vsink vcg vinr ila bias
vila ila 0 0.9

* receiver sink nodes, where the DAC currents land
vpd pd 0 0.43
vrep vinr 0 0.43

* SAR outputs, every trim bit and the search bit together, 100 ps edges through 1 kOhm
vsar sar 0 PULSE(0 {vdd} 2n 100p 100p 10n 20n)
rt5 sar t5 1k
rt4 sar t4 1k
rt3 sar t3 1k
rt2 sar t2 1k
rt1 sar t1 1k
rt0 sar t0 1k
rsearch sar search 1k

* comparator clock gated off, clk at its idle high level
vclk clk 0 {vdd}
ven cmp_en 0 0
vcm cm 0 1.27

xif vdd 0 clk cmp_en search t5 t4 t3 t2 t1 t0 ck s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b hs hsb cal_if
xdac vdd 0 vbp pd vinr s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b hs hsb trim_dac
xcmp vdd 0 cm cm ck q qb comparator

.control
tran 2p 22n

* Delays run from each input pin to its two outputs at half supply, and edges
* from 10% to 90% of the supply, over both transitions.
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
set half = "$&half"
set low = "$&low"
set high = "$&high"
set inputs = ( t5 t4 t3 t2 t1 t0 search )
set complements = ( s5b s4b s3b s2b s1b s0b hsb )
let delay = 0
let edge = 0
let k = 1
foreach bit s5 s4 s3 s2 s1 s0 hs
  set n = "$&k"
  set input = $inputs[$n]
  set complement = $complements[$n]
  meas tran d1 trig v($input) val=$half rise=1 targ v($bit) val=$half rise=1
  meas tran d2 trig v($input) val=$half fall=1 targ v($bit) val=$half fall=1
  meas tran d3 trig v($input) val=$half rise=1 targ v($complement) val=$half fall=1
  meas tran d4 trig v($input) val=$half fall=1 targ v($complement) val=$half rise=1
  meas tran e1 trig v($bit) val=$low rise=1 targ v($bit) val=$high rise=1
  meas tran e2 trig v($bit) val=$high fall=1 targ v($bit) val=$low fall=1
  meas tran e3 trig v($complement) val=$high fall=1 targ v($complement) val=$low fall=1
  meas tran e4 trig v($complement) val=$low rise=1 targ v($complement) val=$high rise=1
  let delay = max(delay, max(max(d1, d2), max(d3, d4)))
  let edge = max(edge, max(max(e1, e2), max(e3, e4)))
  let k = k + 1
end
let x = delay*1e9
echo "delay_ns = $&x"
let x = edge*1e9
echo "edge_ns = $&x"
.endc

.end
