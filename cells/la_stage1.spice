* la_stage1: first stage, a large cascoded pair for low offset
.subckt la_stage1 vdd_la vss inp inn outp outn vnla

* pair
* 10.5 um2 of gate each sets the offset. L = 0.5 avoids most of the kit's extra
* mismatch for short channels, and W/L = 42 still gives gm/Id near 12.
* More area would take the receiver's load past 100 fF.
xm1 dn inp tail vss sky130_fd_pr__nfet_01v8 w=21 l=0.5 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16
xm2 dp inn tail vss sky130_fd_pr__nfet_01v8 w=21 l=0.5 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16

* cascodes on vdd_la
* They hold the pair's drains still, so the gate-drain capacitance is not
* multiplied by the stage gain and the input stays within the receiver's load.
xc1 outn vdd_la dn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xc2 outp vdd_la dp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* 4 kOhm loads, 0.4 V of drop at 100 uA
* Twice the usual width halves their mismatch, mostly that of the contact heads.
xrp vdd_la outp vss sky130_fd_pr__res_high_po w=2.85 l=33
xrn vdd_la outn vss sky130_fd_pr__res_high_po w=2.85 l=33

* tail, 40 units
xt tail vnla vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=40 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwp outp vss 3f
cwn outn vss 3f
cwdp dp vss 2f
cwdn dn vss 2f
cwt tail vss 3f
.ends
