* kakrel_analog: receiver, trim, post-amplifier and comparator
.subckt kakrel_analog vdd vss pd ibias clk cmp_en search t5 t4 t3 t2 t1 t0 cmp outp outn ila

xbias vdd vss ibias vbp vsink vcg vinr ila bias
xrx vdd vss pd vinr vcg vsink vfs vfr_lp rx_pair
xdac vdd vss vbp pd vinr s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b hs hsb trim_dac

* light pulls vfs down, so the replica goes to the positive input
xpa1 vdd vss vfr_lp vfs o1p o1n ibias postamp1
xpa2 vdd vss o1p o1n outp outn ibias postamp2

xcmp vdd vss outp outn ck cmp cmpb comparator
xif vdd vss clk cmp_en search t5 t4 t3 t2 t1 t0 ck s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b hs hsb cal_if
.ends
