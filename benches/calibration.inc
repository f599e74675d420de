* Calibration stimulus shared by the offset and chip testbenches
* The deck sets the supply, the bench current and the parameters release and period,
* and places the receiver and its logic.
.include $ROOT/cells/kakrel_analog.spice
.include $ROOT/cells/kakrel_logic.spice

* 50 MHz bench clock and reset, 100 ps edges through 50 Ohm
vclk clksrc 0 PULSE(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clksrc clk 50
vrst rstsrc 0 PWL(0 0 {release} 0 {release+100p} {vdd})
rrst rstsrc rst_n 50

* bench current source impedance
ribp ibsrc 0 100meg
ribs ibsrc ibias 1k
cib ibias 0 2p

* bench photodiode, dark unless the deck adds light
.param rshunt = 10k
cpd pd 0 300f
rpd pd 0 {rshunt}

cloadp outp 0 100f
cloadn outn 0 100f
ctrim5 t5 0 1p
ctrim4 t4 0 1p
ctrim3 t3 0 1p
ctrim2 t2 0 1p
ctrim1 t1 0 1p
ctrim0 t0 0 1p
cdone cal_done 0 1p
