* kakrel_la: limiting amplifier, decision threshold and loss-of-signal detector
.subckt kakrel_la vdd_la vss outp outn cal_done vpla slice3 slice2 slice1 slice0 los_th1 los_th0 squelch_en dout_p dout_n data los

xbias vdd_la vss vpla vnla la_bias
xin vdd_la vss outp outn cal_done lap lan vcm_la vnla la_input

* three gain stages, the slice DAC on the first one's loads
xs1 vdd_la vss lap lan o1p o1n vnla la_stage1
xslice vdd_la vss vnla slice3 slice2 slice1 slice0 o1p o1n la_slice
xs2 vdd_la vss o1p o1n o2p o2n vnla la_stage
xs3 vdd_la vss o2p o2n o3p o3n vnla la_stage

xout vdd_la vss o3p o3n vnla los squelch_en dout_p dout_n data la_out
xlos vdd_la vss o2p o2n vcm_la vnla vpla los_th1 los_th0 los los_detect
.ends
