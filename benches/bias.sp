Kakrel bias: reference currents into copies of their loads after power-up

* supply and bench current ramp up together in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
ib 0 ibsrc pwl(0 0 100n 20u)
ribp ibsrc 0 100meg
ribs ibsrc ibias 1k
cib ibias 0 2p

xdut vdd 0 ibias vbp vsink vcg shunt ila bias

* trim DAC gates on vbp, and one unit copy into a node held near pd
cdac vbp 0 4p
xmu unit vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
vunit unit 0 0.43

* copies of the two input sinks, drains held at pd
xmks pds vsink sks 0 sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=37.16 ps=46.45
xrksa sks dks 0 sky130_fd_pr__res_high_po w=1.41 l=4.22
xrksb dks 0 0 sky130_fd_pr__res_high_po w=1.41 l=4.22
vpds pds 0 0.43
xmkr pdr vsink skr 0 sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=37.16 ps=46.45
xrkra skr dkr 0 sky130_fd_pr__res_high_po w=1.41 l=4.22
xrkrb dkr 0 0 sky130_fd_pr__res_high_po w=1.41 l=4.22
vpdr pdr 0 0.43

* replica input held where the replica arm sits
vshunt shunt 0 0.42

* limiting amplifier bias sink, held at its PMOS diode
vila ila 0 0.9

.control
save vbp vsink vcg i(vunit) i(vpds) i(vpdr) i(vshunt) i(vila)
tran 2n 2u
meas tran unit_a find i(vunit) at=2u
meas tran sink_a find i(vpds) at=2u
meas tran shunt_a find i(vshunt) at=2u
meas tran la_bias_a find i(vila) at=2u
meas tran vcg_v find v(vcg) at=2u
meas tran vsink_v find v(vsink) at=2u
meas tran vbp_v find v(vbp) at=2u
let unit_na = 1e9 * unit_a
let sink_ua = -1e6 * sink_a
let shunt_ua = -1e6 * shunt_a
let la_bias_ua = -1e6 * la_bias_a
print unit_na sink_ua shunt_ua la_bias_ua vcg_v vsink_v vbp_v
.endc
.end
