Kakrel trim_dac: current of each bit against its binary weight

vdd vdd 0 {vdd}
.csparam supply = {vdd}

* bias cell from the bench current, as on the chip
* A listed cell without layout voids the row, so the bias schematic is read
* in as part of the bench.
.include $ROOT/cells/bias.spice
ib 0 ibias 20u
xbias vdd 0 ibias vbp vsink vcg vinr ila bias
vila ila 0 0.9

xdut vdd 0 vbp vins vinr s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b hs hsb trim_dac

* receiver inputs at their operating point
vins vins 0 0.43
vinr vinr 0 0.43

* switch drivers through 1 kOhm, every bit and the half step dumped to vss
vg5 g5 0 0
vgb5 gb5 0 {vdd}
vg4 g4 0 0
vgb4 gb4 0 {vdd}
vg3 g3 0 0
vgb3 gb3 0 {vdd}
vg2 g2 0 0
vgb2 gb2 0 {vdd}
vg1 g1 0 0
vgb1 gb1 0 {vdd}
vg0 g0 0 0
vgb0 gb0 0 {vdd}
vgh gh 0 0
vgbh gbh 0 {vdd}
rg5 g5 s5 1k
rgb5 gb5 s5b 1k
rg4 g4 s4 1k
rgb4 gb4 s4b 1k
rg3 g3 s3 1k
rgb3 gb3 s3b 1k
rg2 g2 s2 1k
rgb2 gb2 s2b 1k
rg1 g1 s1 1k
rgb1 gb1 s1b 1k
rg0 g0 s0 1k
rgb0 gb0 s0b 1k
rgh gh hs 1k
rgbh gbh hsb 1k

.control
save i(vins)

* code 0, for the switch leakage that every code carries
op
let current = i(vins)
set zero = "$&current"

* each bit alone
foreach k 0 1 2 3 4 5
  alter vg$k dc = $&supply
  alter vgb$k dc = 0
  op
  let current = i(vins)
  set bit$k = "$&current"
  alter vg$k dc = 0
  alter vgb$k dc = $&supply
end

* all 63 units
foreach k 0 1 2 3 4 5
  alter vg$k dc = $&supply
  alter vgb$k dc = 0
end
op
let current = i(vins)
set full = "$&current"

* bits from code 0, against 2^k times the mean unit
let leak = $zero
let unit = ($full - leak) / 63
let bit0_ua = ($bit0 - leak) * 1e6
let bit1_ua = ($bit1 - leak) * 1e6
let bit2_ua = ($bit2 - leak) * 1e6
let bit3_ua = ($bit3 - leak) * 1e6
let bit4_ua = ($bit4 - leak) * 1e6
let bit5_ua = ($bit5 - leak) * 1e6
let unit_ua = bit0_ua
let mean_unit_ua = unit * 1e6
let leak_na = leak * 1e9
let errors = vector(6)
let errors[0] = abs(bit0_ua / mean_unit_ua - 1)
let errors[1] = abs(bit1_ua / (2 * mean_unit_ua) - 1)
let errors[2] = abs(bit2_ua / (4 * mean_unit_ua) - 1)
let errors[3] = abs(bit3_ua / (8 * mean_unit_ua) - 1)
let errors[4] = abs(bit4_ua / (16 * mean_unit_ua) - 1)
let errors[5] = abs(bit5_ua / (32 * mean_unit_ua) - 1)
let bit_error_pct = vecmax(errors) * 100
print unit_ua mean_unit_ua leak_na
print bit0_ua bit1_ua bit2_ua bit3_ua bit4_ua bit5_ua
print bit_error_pct
.endc
.end
