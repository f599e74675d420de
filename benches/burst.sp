Kakrel burst: recovery from 0 to 50 uA of PRBS7 light after the trim search
.include $ROOT/benches/receiver.inc
.include $ROOT/benches/light_pattern.inc

.param burst_start = 100n
.param burst_end = {burst_start+1016n}

* 0 to 50 uA PRBS7, then dark
xburst pattern light_pattern prbs_start={burst_start}
rpattern pattern 0 1
bburst pd 0 I = -2.5 * v(pattern)

* one bit after the burst, then the tail as it decays
.csparam after_0={burst_end+8n}
.csparam after_50={burst_end+50n}
.csparam after_100={burst_end+100n}
.csparam after_200={burst_end+200n}

.include $ROOT/benches/trim_search.inc

.control
save v(outp) v(outn) v(xdut.vfs) v(xdut.vfr_lp) v(xdut.xrx.vfr) v(xdut.vcg) v(xdut.vsink) v(xdut.vbp)
tran 0.2n 2u
let vdiff = v(outp) - v(outn)
meas tran out_settled find vdiff at=2u
meas tran out_0 find vdiff at=$&after_0
meas tran out_50 find vdiff at=$&after_50
meas tran out_100 find vdiff at=$&after_100
meas tran out_200 find vdiff at=$&after_200
let tail_8ns_mv = 1000 * (out_0 - out_settled)
let tail_50ns_mv = 1000 * (out_50 - out_settled)
let tail_100ns_mv = 1000 * (out_100 - out_settled)
let tail_200ns_mv = 1000 * (out_200 - out_settled)
print tail_8ns_mv tail_50ns_mv tail_100ns_mv tail_200ns_mv

* each node one bit after the burst, against its settled value
let shift_vfr_lp = v(xdut.vfr_lp) - v(xdut.vfr_lp)[length(v(xdut.vfr_lp)) - 1]
let shift_vfr = v(xdut.xrx.vfr) - v(xdut.xrx.vfr)[length(v(xdut.xrx.vfr)) - 1]
let shift_vcg = v(xdut.vcg) - v(xdut.vcg)[length(v(xdut.vcg)) - 1]
let shift_vsink = v(xdut.vsink) - v(xdut.vsink)[length(v(xdut.vsink)) - 1]
let shift_vbp = v(xdut.vbp) - v(xdut.vbp)[length(v(xdut.vbp)) - 1]
meas tran vfr_lp_shift find shift_vfr_lp at=$&after_0
meas tran vfr_shift find shift_vfr at=$&after_0
meas tran vcg_shift find shift_vcg at=$&after_0
meas tran vsink_shift find shift_vsink at=$&after_0
meas tran vbp_shift find shift_vbp at=$&after_0
let vfr_lp_mv = 1000 * vfr_lp_shift
let vfr_mv = 1000 * vfr_shift
let vcg_mv = 1000 * vcg_shift
let vsink_mv = 1000 * vsink_shift
let vbp_mv = 1000 * vbp_shift
print vfr_lp_mv vfr_mv vcg_mv vsink_mv vbp_mv

set wr_singlescale
set wr_vecnames
wrdata burst.dat vdiff v(xdut.vfs) v(xdut.vfr_lp) v(xdut.xrx.vfr) v(xdut.vcg) v(xdut.vsink) v(xdut.vbp)
.endc
.end
