* StrongARM comparator with NAND SR latch

.subckt comparator vdd vss inp inn ck q qb

* tail
XMtail tail ck vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak tail, the pair integrates longer and divides the latch offset by more gain

* input pair
XM1 dp inp tail vss sky130_fd_pr__nfet_01v8 L=0.7 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 11 um2 each, about 1.5 mV of offset sigma from the pair
XM2 dn inn tail vss sky130_fd_pr__nfet_01v8 L=0.7 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as XM1

* cross-coupled latch
XM3 sb rb dp vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 1 um2, small once divided by the pair gain
XM4 rb sb dn vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ same as XM3
XM5 sb rb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ same area as XM3, PMOS threshold mismatch is 1.7 times larger
XM6 rb sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ same as XM5

* precharge
XM7 sb ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L of 0.3 halves the turn-off skew from threshold mismatch
XM8 rb ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM7
XM9 dp ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM7
XM10 dn ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM7

* output buffers
* sb and rb drive identical inverters, which start every evaluation in the same state.
* Driven directly, the NAND latch loads them according to its stored state (about 19 mV of hysteresis).
XM11 set sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the latch node
XM12 set sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XM13 reset rb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XM11
XM14 reset rb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XM12
XM15 setb set vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM16 setb set vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XM17 resetb reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM18 resetb reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* SR latch, q = nand(setb, qb)
XM19 q setb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum-ish, drives only the other gate and the logic input
XM20 q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XM21 q setb sq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, width doubled
XM22 sq qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same

* SR latch, qb = nand(resetb, q)
XM23 qb resetb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XM19
XM24 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XM25 qb resetb rq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XM21
XM26 rq q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same

* wire loads, estimates
Ctail tail vss 2f
Cdp dp vss 2f
Cdn dn vss 2f
Csb sb vss 3f
Crb rb vss 3f
Cset set vss 1f
Creset reset vss 1f
Cq q vss 5f
Cqb qb vss 5f

.ends
