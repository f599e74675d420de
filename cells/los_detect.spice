* los_detect: loss-of-signal detector on stage 2's outputs
.subckt los_detect vdd_la vss inp inn vcm_la vnla vpla los_th1 los_th0 los

* high-pass, 100 ns
* The metal3 plates (c1) face the rectifier, so stage 2 does not carry their
* substrate capacitance.
xchp inp hpp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xchn inn hpn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrhp hpp vb vss sky130_fd_pr__res_high_po w=0.35 l=99.3
xrhn hpn vb vss sky130_fd_pr__res_high_po w=0.35 l=99.3

* main rectifier
* W/L of 27 at 5 uA, near weak inversion, where the common source follows the
* larger gate most closely; 2.4 um2 of gate keeps stage 2's load near 25 fF
xmrp vdd_la hpp sm vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrn vdd_la hpn sm vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one mirror unit
xmrt sm vnla vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference current, two fixed units and one more while los is high
xprf tp vpla vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=4 l=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprh ph vpla vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switch, 10 mV across it at 5 uA
xprs tp lostb ph vdd_la sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The sinks take the same current back out of vcm_la, which then carries only the
* units' mismatch, a few tenths of a microampere.
xnrf vcm_la vnla vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrh nh vnla vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrs vcm_la lost nh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference string, taps 3 dB apart above vcm_la
* 1.15 kOhm of the stage loads' width at 10 uA sets the default threshold. The upper
* segments are sized with their contact heads counted.
xrs0 vcm_la t0 vss sky130_fd_pr__res_high_po w=1.41 l=3.94
xrs1 t0 t1 vss sky130_fd_pr__res_high_po w=1.41 l=0.87
xrs2 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=1.77
xrs3 t2 tp vss sky130_fd_pr__res_high_po w=1.41 l=3.05

* tap select
* PMOS alone passes the taps, which sit near vcm_la; the replica's gate draws no
* current, so the switches are small.
xith0n th0b los_th0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xith0p th0b los_th0 vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xith1n th1b los_th1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xith1p th1b los_th1 vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xst0 t0 los_th0 ta vdd_la sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst1 t1 th0b ta vdd_la sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst2 t2 los_th0 tb vdd_la sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst3 tp th0b tb vdd_la sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsta ta los_th1 rp vdd_la sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb tb th1b rp vdd_la sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica of stage 1 at an eighth of its current, W/L following the current
* Sixteen times the stage's gate area holds its offset near 0.5 mV, against a
* reference of about 12 mV.
xq1p d1n rp q1t vss sky130_fd_pr__nfet_01v8 w=29.7 l=5.66 nf=2 ad=4.31 as=8.61 pd=30.28 ps=60.56
xq1n d1p vcm_la q1t vss sky130_fd_pr__nfet_01v8 w=29.7 l=5.66 nf=2 ad=4.31 as=8.61 pd=30.28 ps=60.56
* cascodes, the stage's W at eight times its L
xq1cn r1n vdd_la d1n vss sky130_fd_pr__nfet_01v8 w=10 l=1.2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xq1cp r1p vdd_la d1p vss sky130_fd_pr__nfet_01v8 w=10 l=1.2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xq1t q1t vnla vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eight stage loads in one body, with the seven contact heads it saves added to its length
xl1p vdd_la r1p vss sky130_fd_pr__res_high_po w=2.85 l=272.8
xl1n vdd_la r1n vss sky130_fd_pr__res_high_po w=2.85 l=272.8

* replica of stage 2, scaled the same way
* Five tail units against the stage's 42 make 8.4 times less current, and the loads
* are 8.4 stage loads, so the drop matches.
xq2p d2n r1p q2t vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xq2n d2p r1n q2t vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xq2cn r2n vdd_la d2n vss sky130_fd_pr__nfet_01v8 w=8 l=1.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xq2cp r2p vdd_la d2p vss sky130_fd_pr__nfet_01v8 w=8 l=1.2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xq2t q2t vnla vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2p vdd_la r2p vss sky130_fd_pr__res_high_po w=1.41 l=133.6
xl2n vdd_la r2n vss sky130_fd_pr__res_high_po w=1.41 l=133.6

* rectifier bias at the replica's output common mode
* 160 kOhm each, five replica loads, which lowers the replica's gain by a fixed ratio
xrvp r2p vb vss sky130_fd_pr__res_high_po w=0.35 l=159.5
xrvn r2n vb vss sky130_fd_pr__res_high_po w=0.35 l=159.5
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* replica rectifier, as the main one
xmqp vdd_la r2p sr vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmqn vdd_la r2n sr vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmqt sr vnla vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* halving dividers
* The comparator's PMOS pair needs its inputs below about 0.4 V at ss_cold to keep
* its tail in saturation. About 1 uA each.
xrdm1 sm mm vss sky130_fd_pr__res_high_po w=0.35 l=300
xrdm2 mm vss vss sky130_fd_pr__res_high_po w=0.35 l=300
xrdr1 sr mr vss sky130_fd_pr__res_high_po w=0.35 l=300
xrdr2 mr vss vss sky130_fd_pr__res_high_po w=0.35 l=300

* main filter, 0.3 us with the divider's 150 kOhm
xrfm mm fm vss sky130_fd_pr__res_high_po w=0.35 l=150
xcfm fm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* reference filter, 0.1 us with the comparator's gate
* The reference carries only DC, and a faster filter here lets the hysteresis
* take hold before the main level, with its noise, can cross back. Half a picofarad
* keeps the kick from the comparator's tail through the gate small.
xcfr mr vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* comparator
* four units, 20 uA, for the speed at a slowly crossing input
xct cs vpla vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 40 um2 each for 1.5 mV of offset sigma
xcpm dm fm cs vdd_la sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpr co mr cs vdd_la sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* long mirror, whose mismatch divides by the pair's larger gm
xcnm dm dm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnr co dm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, co falls when the signal is lost
* L of 0.5 in the first inverter limits its current while co crosses slowly.
xi1n lost co vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p lost co vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum, PMOS twice the NMOS
xi2n lostb lost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p lostb lost vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* twice the minimum, for the wire to la_out
xi3n los lostb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3p los lostb vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.02 ps=4.02

* wire estimates, with each 1 pF plate's 7 fF to substrate on hpp and hpn
cwip inp vss 2f
cwin inn vss 2f
cwhp hpp vss 10f
cwhn hpn vss 10f
cwvb vb vss 3f
cwsm sm vss 3f
cwsr sr vss 3f
cwmm mm vss 2f
cwmr mr vss 2f
cwfm fm vss 2f
cwtp tp vss 2f
cwrp rp vss 3f
cwr1p r1p vss 3f
cwr1n r1n vss 3f
cwd1p d1p vss 2f
cwd1n d1n vss 2f
cwd2p d2p vss 2f
cwd2n d2n vss 2f
cwr2p r2p vss 3f
cwr2n r2n vss 3f
cwcs cs vss 2f
cwco co vss 2f
cwlost lost vss 1f
cwlostb lostb vss 2f
cwlos los vss 5f
.ends
