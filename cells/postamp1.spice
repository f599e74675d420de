* postamp1: degenerated NMOS pair with two tails
.subckt postamp1 vdd vss inp inn outp outn vbn

* 20 um runs the pair at gm/Id near 15, which the ff_hot gain needs
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=6 ad=2.9 as=3.87 pd=23 ps=28.67
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=6 ad=2.9 as=3.87 pd=23 ps=28.67
* 1 kOhm between the sources, gm Rs/2 near 1
xrs sp sn vss sky130_fd_pr__res_high_po w=2.85 l=7.51
* tails, 6x the bias diode, 120 uA each
xt1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=55.48 ps=69.35
xt2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=6.96 as=8.7 pd=55.48 ps=69.35
* 4.2 kOhm loads, 0.5 V of drop sets postamp2's input common mode
xrl1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=17.02
xrl2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=17.02
.ends
