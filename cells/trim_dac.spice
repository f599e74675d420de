* trim_dac: binary current-steering DAC, pedestal and half-step cell
.subckt trim_dac vdd vss vbp vins vinr s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b hs hsb

* binary bits, units of 0.5/6 um at 0.4 uA
* a low switch gate (sKb) steers the bit into vins, the other switch dumps it
* The switches run near |Vth| of 1 V when cold, so bit 5 and the pedestal get 4x width
* to keep 0.15 V more across their units.
* The kit's corner Vth shift scales with 1/w of the whole instance, so at ss and ff a merged
* bit here is about 2% off the same units drawn as single fingers. Bit weights are judged
* on the layout.
xu5 n5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=6 nf=32 ad=2.32 as=2.4 pd=35.28 ps=36.4
xon5 n5 s5b vins vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
xoff5 n5 s5 vss vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
xu4 n4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=16 ad=1.16 as=1.24 pd=17.64 ps=18.76
xon4 n4 s4b vins vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff4 n4 s4 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu3 n3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=6 nf=8 ad=0.58 as=0.66 pd=8.82 ps=9.94
xon3 n3 s3b vins vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3 n3 s3 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu2 n2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 nf=4 ad=0.29 as=0.37 pd=4.41 ps=5.53
xon2 n2 s2b vins vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2 n2 s2 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu1 n1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 nf=2 ad=0.145 as=0.29 pd=2.21 ps=4.42
xon1 n1 s1b vins vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1 n1 s1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu0 n0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon0 n0 s0b vins vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff0 n0 s0 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* half-step cell, into vinr only during the search
* twice the unit length gives half its current
xuh nh vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
xonh nh hsb vinr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffh nh hs vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pedestal of 31.5 units into vinr
xup np vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15.5 l=6 nf=31 ad=2.32 as=2.32 pd=34.2 ps=34.2
xuph np vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58
* always-on switch matches the steered units' drain voltage
xonp np vss vinr vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
.ends
