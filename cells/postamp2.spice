* postamp2: output stage, same topology as postamp1
.subckt postamp2 vdd vss inp inn outp outn vbn

* 45 um at 270 uA, gm/Id near 15
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=15 ad=6.09 as=6.96 pd=51.6 ps=59.4
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=15 ad=6.09 as=6.96 pd=51.6 ps=59.4
* 444 Ohm between the sources, gm Rs/2 near 1
xrs sp sn vss sky130_fd_pr__res_high_po w=2.85 l=3.06
* tails, 13.5x the bias diode, 270 uA each
xt1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18 ad=15.66 as=17.4 pd=124.7 ps=138.6
xt2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=108 l=1 nf=18 ad=15.66 as=17.4 pd=124.7 ps=138.6
* 1.87 kOhm loads, 0.5 V of drop
xrl1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=7.29
xrl2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=7.29

* estimated wire loads
cw1 outp vss 15f
cw2 outn vss 15f
cw3 sp vss 5f
cw4 sn vss 5f
.ends
