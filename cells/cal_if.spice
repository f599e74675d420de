* Trim bit drivers and comparator clock gate

* bit driver: a inverts the input, b drives the bit, c restores polarity, d drives the complement
* Only the two output stages differ between bits (wn, wp and nf), and the drain and source
* figures follow from them for one or two fingers.
.subckt cal_if_driver in out outb vdd vss wn=0.42 wp=0.84 nf=1
* minimum, fanout of a few into both output stages
xna inb in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the NMOS for balanced edges
xpa inb in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb out inb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf={nf} ad={0.29*wn/nf} as={0.29*wn} pd={2*wn/nf + 0.58} ps={(2*wn/nf + 0.58)*nf}
xpb out inb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf={nf} ad={0.29*wp/nf} as={0.29*wp} pd={2*wp/nf + 0.58} ps={(2*wp/nf + 0.58)*nf}
* restores polarity for the complement
xnc inr inb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc inr inb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same load as the bit
xnd outb inr vss vss sky130_fd_pr__nfet_01v8 l=0.15 w={wn} nf={nf} ad={0.29*wn/nf} as={0.29*wn} pd={2*wn/nf + 0.58} ps={(2*wn/nf + 0.58)*nf}
xpd outb inr vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wp} nf={nf} ad={0.29*wp/nf} as={0.29*wp} pd={2*wp/nf + 0.58} ps={(2*wp/nf + 0.58)*nf}
.ends

.subckt cal_if vdd vss clk cmp_en search t5 t4 t3 t2 t1 t0 ck s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b hs hsb

* bit drivers, output stages sized for 32, 16 and 8 unit switch gates plus the bit line
* Bits 2 to 0 and the search bit drive 4 units or fewer and stay at the minimum.
xd5 t5 s5 s5b vdd vss cal_if_driver wn=2 wp=4 nf=2
xd4 t4 s4 s4b vdd vss cal_if_driver wn=1 wp=2
xd3 t3 s3 s3b vdd vss cal_if_driver wn=0.5 wp=1
xd2 t2 s2 s2b vdd vss cal_if_driver
xd1 t1 s1 s1b vdd vss cal_if_driver
xd0 t0 s0 s0b vdd vss cal_if_driver
xdh search hs hsb vdd vss cal_if_driver

* clock gate, ck = nor(clk, not cmp_en)
* The enable PMOS sits at the supply end of the stack, so with cmp_en low the clk toggles
* reach no supply path and the gate draws leakage only.
* minimum, static input
XMNea enb cmp_en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPea enb cmp_en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum, keeps the load on clk small
XMNg1 gate clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNg2 gate enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* double width for the series stack
XMPg1 stack enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XMPg2 gate clk stack vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52

* clock buffer
* taper of about 3 toward the last stage
XMNc1 gateb gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPc1 gateb gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* comparator tail and precharge gates, about 20 fF
XMNc2 ck gateb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMPc2 ck gateb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends
