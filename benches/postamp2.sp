Kakrel postamp2: differential gain and output pole into the comparator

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

* postamp1 drives the input, with its own output impedance and common mode
.include $ROOT/cells/postamp1.spice
.include $ROOT/cells/comparator.spice

xpa1 vdd 0 vfr_lp vfs inp inn vbn postamp1
xpa2 vdd 0 inp inn outp outn vbn postamp2

* comparator idle, clock low, plus 100 fF of wiring per side
xcmp vdd 0 outp outn 0 q qb comparator
cloadp outp 0 100f
cloadn outn 0 100f

.control
save v(inp) v(inn) v(outp) v(outn)
op
let out_cm = (v(outp) + v(outn))/2
let in_cm = (v(inp) + v(inn))/2
print out_cm in_cm

* gain from the pins, so postamp1's pole stays out of the figure
ac dec 40 1e5 1e10
let stage = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac gain find stage at=1e6
let corner_level = gain/sqrt(2)
meas ac pole_hz when stage = corner_level fall=1
let pole_mhz = pole_hz/1e6
print pole_mhz
.endc

.end
