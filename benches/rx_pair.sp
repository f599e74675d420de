Kakrel rx_pair: signal arm transimpedance and input resistance at 1 MHz

vdd vdd 0 {vdd}

* bias cell from the bench current, as on the chip
* A listed cell without layout voids the row, so the bias schematic is read
* in as part of the bench.
.include $ROOT/cells/bias.spice
ib 0 ibias 20u
xbias vdd 0 ibias vbp vsink vcg vinr ila bias
vila ila 0 0.9

xdut vdd 0 pd vinr vcg vsink vfs vfr_lp rx_pair

* bench photodiode, signal current taken out of pd
cpd pd 0 300f
rpd pd 0 10k
iph pd 0 dc 0 ac 1

* trim DAC pedestal into both inputs
iped_r vdd vinr 12.6u
iped_s vdd pd 12.6u

* postamp1 inputs
cpa_s vfs 0 30f
cpa_r vfr_lp 0 30f

.control
save v(pd) v(vfs) v(vfr_lp)
op
let vfs_dc = v(vfs)
let pd_dc = v(pd)
print vfs_dc pd_dc

ac dec 20 1e5 1e8
let zt = mag(v(vfs))
let zin = mag(v(pd))
meas ac zt_ohm find zt at=1e6
meas ac zin_ohm find zin at=1e6
let zt_kohm = zt_ohm / 1000
let rin_kohm = zin_ohm / 1000
print zt_kohm rin_kohm
.endc
.end
