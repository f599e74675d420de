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
* Each load is two series halves, as drawn for interleaving. Every half carries about
* 0.28 kOhm of contact heads, so halves of 3.03 um make 1.92 kOhm, the value of the
* single 7.29 um body they replace.
xrl1a vdd rl1 vss sky130_fd_pr__res_high_po w=1.41 l=3.03
xrl1b rl1 outn vss sky130_fd_pr__res_high_po w=1.41 l=3.03
xrl2a vdd rl2 vss sky130_fd_pr__res_high_po w=1.41 l=3.03
xrl2b rl2 outp vss sky130_fd_pr__res_high_po w=1.41 l=3.03
.ends
