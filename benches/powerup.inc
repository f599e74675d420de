* Supply ramp and release after power-up, for the chip testbench
.param ramp = 100n
.param release = 1.2u
.param period = 20n

vdd vdd 0 PWL(0 0 {ramp} {vdd})
ib 0 ibsrc PWL(0 0 {ramp} 20u)

.include $ROOT/benches/calibration.inc
