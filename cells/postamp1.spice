* postamp1: degenerated NMOS pair with two tails
.subckt postamp1 vdd vss inp inn outp outn vbn

* 30 um at 180 uA runs the pair at gm/Id near 15, which the ff_hot gain needs
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=36 ps=42
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=36 ps=42
* 667 Ohm between the sources, gm Rs/2 near 1
xrs sp sn vss sky130_fd_pr__res_high_po w=2.85 l=4.59
* tails, 9x the bias diode, 180 uA each
xt1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=12 ad=10.44 as=12.18 pd=83.22 ps=97.09
xt2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=72 l=1 nf=12 ad=10.44 as=12.18 pd=83.22 ps=97.09
* 2.8 kOhm loads, 0.5 V of drop sets postamp2's input common mode
* Each load is two series halves, as drawn for interleaving. Every half carries about
* 0.28 kOhm of contact heads, so halves of 4.87 um make 2.8 kOhm.
xrl1a vdd rl1 vss sky130_fd_pr__res_high_po w=1.41 l=4.87
xrl1b rl1 outn vss sky130_fd_pr__res_high_po w=1.41 l=4.87
xrl2a vdd rl2 vss sky130_fd_pr__res_high_po w=1.41 l=4.87
xrl2b rl2 outp vss sky130_fd_pr__res_high_po w=1.41 l=4.87
.ends
