Kakrel postamp1: differential gain and output pole into postamp2

vdd vdd 0 {vdd}

* bench current into the bias diode, as in the bias cell
ib 0 vbn 20u
xmb0 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* signal arm: the 4.5 kOhm load and the common-gate current, with the signal on that current
xrls vdd vfs 0 sky130_fd_pr__res_high_po w=1.41 l=18.3
isig vfs 0 dc 102u ac 1u

* replica arm and its low-pass
xrlr vdd vfr 0 sky130_fd_pr__res_high_po w=1.41 l=18.3
irep vfr 0 102u
xrf vfr vfr_lp 0 sky130_fd_pr__res_high_po w=0.35 l=52.9
xcf vfr_lp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* postamp2 is not drawn yet, and a listed cell without layout voids the row,
* so its schematic is read in as part of the bench
.include $ROOT/cells/postamp2.spice

xpa1 vdd 0 vfr_lp vfs o1p o1n vbn postamp1
xpa2 vdd 0 o1p o1n outp outn vbn postamp2

* comparator and wiring
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(vfs) v(vfr_lp) v(o1p) v(o1n)
op
let out_cm = (v(o1p) + v(o1n))/2
let in_cm = v(vfs)
print out_cm in_cm

* gain from the pins, so the source pole at vfs stays out of the figure
ac dec 40 1e5 1e10
let stage = mag((v(o1p) - v(o1n))/(v(vfr_lp) - v(vfs)))
meas ac gain find stage at=1e6
let corner_level = gain/sqrt(2)
meas ac pole_hz when stage = corner_level fall=1
let pole_mhz = pole_hz/1e6
print pole_mhz
.endc

.end
