* la_bias: reference diodes for the limiting amplifier and the detector
.subckt la_bias vdd_la vss vpla vnla

* PMOS diode, 4 units of 5 uA, where the receiver's bias cell sinks 20 uA
xpd vpla vpla vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 20 uA copy into the NMOS diode, 4 units of 5 uA
xpc vnla vpla vdd_la vdd_la sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd vnla vnla vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwp vpla vss 5f
cwn vnla vss 5f
.ends
