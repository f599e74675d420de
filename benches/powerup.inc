* Supply ramp and release after power-up, for the chip testbench
.param ramp = 100n
.param release = 1.2u
.param period = 20n

* Supply ripple (peak volts at 10 MHz) can be added from the first data bit on.
.param ripple = 0
vdd vddramp 0 PWL(0 0 {ramp} {vdd})
vripple vdd vddramp SIN(0 {ripple} 10meg {prbs_start})
ib 0 ibsrc PWL(0 0 {ramp} 20u)

.include $ROOT/benches/calibration.inc
