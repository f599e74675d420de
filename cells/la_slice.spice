* la_slice: sign-magnitude current DAC on stage 1's loads
.subckt la_slice vdd_la vss vnla slice3 slice2 slice1 slice0 outp outn

* sign
xisignbn signb slice3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xisignbp signb slice3 vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* binary sinks
* Units of 3.75 uA, three quarters of a bias unit, give about 3 mV a step at the
* input against stage 1's gm of 1.25 mS. At 4 mV a step, codes +-7 compressed stage 2
* enough to take the detector's hysteresis under 2 dB at ss_cold.
xk2 k2 vnla vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xk1 k1 vnla vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 mult=2 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xk0 k0 vnla vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bit enables
* A bit that is off opens its sink's drain, so the sink collapses and the
* loads carry nothing.
xe2 e2 slice2 k2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1 e1 slice1 k1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe0 e0 slice0 k0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering switches
* A positive code pulls outp down, so more light is needed for a one.
* Switches of 1 um keep their drains to about 1 fF on stage 1's outputs.
xsu2 outp signb e2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd2 outn slice3 e2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu1 outp signb e1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd1 outn slice3 e1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu0 outp signb e0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd0 outn slice3 e0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwk2 k2 vss 2f
cwk1 k1 vss 2f
cwk0 k0 vss 2f
cwe2 e2 vss 1f
cwe1 e1 vss 1f
cwe0 e0 vss 1f
cwsignb signb vss 2f
.ends
