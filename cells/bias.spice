* bias: mirrors from the bench current
.subckt bias vdd vss ibias vbp vsink vcg shunt ila

* bench current diode, 20 uA
* W/L of 8 keeps the tail copies' Vdsat near 0.14 V for the ss_cold headroom,
* and 8 um2 of gate keeps their flicker noise out of the DAC and sink references
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmb1 vbpr ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 20 uA for the limiting amplifier's bias, out of its PMOS diode
xmb2 ila ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* PMOS reference for the trim DAC, 50 units of 0.4 uA
* long units run at high overdrive, so their channel noise stays low
xmp0 vbpr vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=6 nf=50 ad=3.625 as=3.77 pd=54.5 ps=56.7
* 10 kOhm into about 4.7 pF of mirror and DAC gates filters the reference
* at 3.4 MHz, near the replica arm's own corner, and settles in 50 ns
xrbp vbpr vbp vss sky130_fd_pr__res_high_po w=0.35 l=10.02

* degenerated reference for the input sinks
xmp1 vskr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=6 nf=50 ad=3.625 as=3.77 pd=54.5 ps=56.7
* quarter of a sink with 4x its 2.5 kOhm, so both carry 0.2 V
xmsr vskr vskr srr vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrsr srr vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xrsk vskr vsink vss sky130_fd_pr__res_high_po w=0.35 l=20.8
xcsk vsink vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* replica shunt, in place of a dummy resistor
* pd follows the poly through the replica stack below, so a resistor on vinr
* carries a nearly fixed current while the bench's 10 kOhm does not. A sink built
* like the reference above takes the whole shunt current instead, which leaves
* only pd's own spread as systematic offset. 2.5 times the reference width and
* a resistor trimmed for the code at ss_hot and ff_cold to sit equally far from
* the ends, about 42 uA.
xmsh shunt vsink shh vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xrsh shh vss vss sky130_fd_pr__res_high_po w=1.41 l=18.99

* common-gate bias from a replica stack
xmp2 vcgr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=6 nf=50 ad=3.625 as=3.77 pd=54.5 ps=56.7
* a fifth of the input device at a fifth of its current
xmcg vcgr vcgr vsr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 21.6 kOhm puts the replica source, and so pd, near 0.43 V, which leaves the input sinks
* at least 50 mV above Vdsat when hot with passives low
xrsr2 vsr vss vss sky130_fd_pr__res_high_po w=1.41 l=92
* 5 kOhm and about 5 pF, so vcg noise does not reach the diode capacitance
xrcg vcgr vcg vss sky130_fd_pr__res_high_po w=0.35 l=4.63
* drawn as four 25 um units, because the kit's MIM stops at 30 um
xccg vcg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends
