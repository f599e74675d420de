* la_stage: cascoded NMOS pair with resistor loads
.subckt la_stage vdd_la vss inp inn outp outn vnla

* pair
* 3.5 um2 each keeps stage 2's offset near 0.6 mV at the input, and the
* gate load on stage 2 small enough for 380 MHz with the detector on it
xm1 dn inp tail vss sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xm2 dp inn tail vss sky130_fd_pr__nfet_01v8 w=14 l=0.25 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* cascodes on vdd_la, so the next stage sees no Miller multiplication
xc1 outn vdd_la dn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xc2 outp vdd_la dp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* 3.8 kOhm loads, 0.4 V of drop at 105 uA
* 5 % more current than the plan, for the bandwidth at ss_hot
xrp vdd_la outp vss sky130_fd_pr__res_high_po w=1.41 l=14.85
xrn vdd_la outn vss sky130_fd_pr__res_high_po w=1.41 l=14.85

* tail, 42 units
xt tail vnla vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=42 m=42 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwp outp vss 3f
cwn outn vss 3f
cwdp dp vss 2f
cwdn dn vss 2f
cwt tail vss 3f
.ends
