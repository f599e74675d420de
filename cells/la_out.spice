* la_out: CML driver with squelch and a CML-to-CMOS converter
.subckt la_out vdd_la vss inp inn vnla los squelch_en dout_p dout_n data

* squelch request, sq = squelch_en AND los
xqn1 sqm los vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqn2 sqb squelch_en sqm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqp1 sqb los vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqp2 sqb squelch_en vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xqi1 sq sqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqi2 sq sqb vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* delayed copy, long channels for a longer delay
xdi1 sqd1 sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdi2 sqd1 sq vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdi3 sqd sqd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdi4 sqd sqd1 vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Both tail switches conduct while sq and its delayed copy differ, so the tail
* never opens. The force path turns on first and off last.
* force = sq OR sqd, pass = NAND(sq, sqd)
xfn1 forceb sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfn2 forceb sqd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfp1 fm sq vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xfp2 forceb sqd fm vdd_la sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xfi1 force forceb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfi2 force forceb vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpn1 pm sq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpn2 pass sqd pm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpp1 pass sq vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpp2 pass sqd vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* CML driver, dout_p on the drain of the inn device
* 120 uA into 3 kOhm gives 0.7 V peak to peak differential at tt and keeps
* the 100 fF bench loads at a 0.33 ns time constant. A 6 um pair switches
* fully on stage 3's swing and loads it with little more than 10 fF.
xm1 dout_n inp src vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm2 dout_p inn src vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xrp vdd_la dout_p vss sky130_fd_pr__res_high_po w=1.41 l=11.5
xrn vdd_la dout_n vss sky130_fd_pr__res_high_po w=1.41 l=11.5

* tail switches, pass for data and force for the squelch zero
xsw src pass tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsf dout_p force tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tail, 24 units
xt tail vnla vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=24 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58

* converter, pair into two PMOS diodes, 40 uA
* Each side mirrors into the output node, one through an NMOS mirror, so rise
* and fall are driven by equal currents and the duty cycle stays near 50 %.
xc1 da dout_p cs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 db dout_n cs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct cs vnla vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xla da da vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb db db vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* da pulls the output up, db pulls it down through the NMOS mirror
xua cv da vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xub dm db vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd dm dm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo cv dm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CMOS buffer
xb1 cvb cv vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2 cvb cv vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xb3 data cvb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xb4 data cvb vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3

* wire estimates
cwp dout_p vss 5f
cwn dout_n vss 5f
cws src vss 3f
cwt tail vss 3f
cwcs cs vss 2f
cwda da vss 2f
cwdb db vss 2f
cwdm dm vss 1f
cwc cv vss 2f
cwcb cvb vss 1f
cwsq sq vss 1f
cwsb sqb vss 1f
cwd1 sqd1 vss 1f
cwd sqd vss 1f
cwf force vss 2f
cwfb forceb vss 1f
cwpa pass vss 2f
.ends
