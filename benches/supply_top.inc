* kakrel_analog with one supply pin for each block, to read the current of each
.subckt kakrel_analog_supplies vdd_bias vdd_rx vdd_dac vdd_pa1 vdd_pa2 vdd_cmp vdd_if vss pd ibias clk cmp_en search t5 t4 t3 t2 t1 t0 cmp outp outn ila

xbias vdd_bias vss ibias vbp vsink vcg vinr ila bias
xrx vdd_rx vss pd vinr vcg vsink vfs vfr_lp rx_pair
xdac vdd_dac vss vbp pd vinr s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b hs hsb trim_dac

xpa1 vdd_pa1 vss vfr_lp vfs o1p o1n ibias postamp1
xpa2 vdd_pa2 vss o1p o1n outp outn ibias postamp2

xcmp vdd_cmp vss outp outn ck cmp cmpb comparator
xif vdd_if vss clk cmp_en search t5 t4 t3 t2 t1 t0 ck s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b hs hsb cal_if
.ends
