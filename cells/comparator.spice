* StrongARM comparator with NAND SR latch

.subckt comparator vdd vss inp inn ck q qb

* Weak tail, so the pair integrates longer and divides the latch offset by more gain.
XMtail tail ck vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair, 11 um2 each for about 1.5 mV of offset sigma
XM1 dp inp tail vss sky130_fd_pr__nfet_01v8 L=0.7 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.7 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* cross-coupled latch, 1 um2, small once divided by the pair gain
XM3 sb rb dp vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM4 rb sb dn vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* Same area as the NMOS, although PMOS threshold mismatch is 1.7 times larger.
XM5 sb rb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM6 rb sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* precharge
* L of 0.3 halves the turn-off skew from threshold mismatch.
XM7 sb ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 rb ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 dp ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 dn ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* sb and rb drive identical inverters, which start every evaluation in the same state.
* Driven directly, the NAND latch loads them according to its stored state (about 19 mV of hysteresis).
* minimum, a light load on the latch nodes
XM11 set sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS twice the NMOS in every inverter
XM12 set sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM13 reset rb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 reset rb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second inverters, minimum
XM15 setb set vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 setb set vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM17 resetb reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 resetb reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR latch, q = nand(setb, qb)
* Near minimum, because each output drives only the other gate and the logic input.
XM19 q setb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20 q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pair, width doubled
XM21 q setb sq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM22 sq qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR latch, qb = nand(resetb, q)
XM23 qb resetb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM24 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM25 qb resetb rq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM26 rq q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends
