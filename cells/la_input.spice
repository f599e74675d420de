* la_input: AC coupling, input bias and calibration clamps
.subckt la_input vdd_la vss outp outn cal_done lap lan vcm_la vnla

* coupling, metal3 plate (c1) on the receiver side
* 1 pF rather than more, because each plate's substrate capacitance loads the
* receiver output directly, and the amplifier input takes only 6 % of the signal
xcp lap outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcn lan outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* bias resistors, 1.39 MOhm each, 1.5 us with Cac
* Each is drawn as fourteen legs, so the substrate capacitance of the legs far
* from lap and lan stays behind their resistance at signal frequencies.
xrbp0 lap rbp1 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbp1 rbp1 rbp2 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbp2 rbp2 rbp3 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbp3 rbp3 rbp4 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbp4 rbp4 rbp5 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbp5 rbp5 rbp6 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbp6 rbp6 rbp7 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbp7 rbp7 rbp8 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbp8 rbp8 rbp9 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbp9 rbp9 rbp10 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbp10 rbp10 rbp11 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbp11 rbp11 rbp12 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbp12 rbp12 rbp13 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbp13 rbp13 vcm_la vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn0 lan rbn1 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn1 rbn1 rbn2 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn2 rbn2 rbn3 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn3 rbn3 rbn4 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn4 rbn4 rbn5 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn5 rbn5 rbn6 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn6 rbn6 rbn7 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn7 rbn7 rbn8 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn8 rbn8 rbn9 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn9 rbn9 rbn10 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn10 rbn10 rbn11 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn11 rbn11 rbn12 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn12 rbn12 rbn13 vss sky130_fd_pr__res_high_po w=0.35 l=99
xrbn13 rbn13 vcm_la vss sky130_fd_pr__res_high_po w=0.35 l=99

* common mode, ten stage loads in series at 10 uA, near the stage outputs
xr0 vdd_la vc1 vss sky130_fd_pr__res_high_po w=1.41 l=14.85
xr1 vc1 vc2 vss sky130_fd_pr__res_high_po w=1.41 l=14.85
xr2 vc2 vc3 vss sky130_fd_pr__res_high_po w=1.41 l=14.85
xr3 vc3 vc4 vss sky130_fd_pr__res_high_po w=1.41 l=14.85
xr4 vc4 vc5 vss sky130_fd_pr__res_high_po w=1.41 l=14.85
xr5 vc5 vc6 vss sky130_fd_pr__res_high_po w=1.41 l=14.85
xr6 vc6 vc7 vss sky130_fd_pr__res_high_po w=1.41 l=14.85
xr7 vc7 vc8 vss sky130_fd_pr__res_high_po w=1.41 l=14.85
xr8 vc8 vc9 vss sky130_fd_pr__res_high_po w=1.41 l=14.85
xr9 vc9 vcm_la vss sky130_fd_pr__res_high_po w=1.41 l=14.85
xmcm vcm_la vnla vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccm vcm_la vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* clamps, on while cal_done is low
* PMOS alone, because an NMOS gate at vdd_la has too little overdrive at the
* 1.3 V common mode. 6 um gives 1 kOhm at tt and 1.8 kOhm at ss_cold, so Cac
* settles to 1 % in 10 to 16 ns behind the receiver's 2 kOhm. The shared drain
* of the two fingers faces lap and lan.
xsp lap cal_done vcm_la vdd_la sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xsn lan cal_done vcm_la vdd_la sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* wire estimates, with each metal3 plate's 10 fF to substrate
cwbp outp vss 10f
cwbn outn vss 10f
cwp lap vss 3f
cwn lan vss 3f
cwc vcm_la vss 5f
cwrbp1 rbp1 vss 0.5f
cwrbp2 rbp2 vss 0.5f
cwrbp3 rbp3 vss 0.5f
cwrbp4 rbp4 vss 0.5f
cwrbp5 rbp5 vss 0.5f
cwrbp6 rbp6 vss 0.5f
cwrbp7 rbp7 vss 0.5f
cwrbp8 rbp8 vss 0.5f
cwrbp9 rbp9 vss 0.5f
cwrbp10 rbp10 vss 0.5f
cwrbp11 rbp11 vss 0.5f
cwrbp12 rbp12 vss 0.5f
cwrbp13 rbp13 vss 0.5f
cwrbn1 rbn1 vss 0.5f
cwrbn2 rbn2 vss 0.5f
cwrbn3 rbn3 vss 0.5f
cwrbn4 rbn4 vss 0.5f
cwrbn5 rbn5 vss 0.5f
cwrbn6 rbn6 vss 0.5f
cwrbn7 rbn7 vss 0.5f
cwrbn8 rbn8 vss 0.5f
cwrbn9 rbn9 vss 0.5f
cwrbn10 rbn10 vss 0.5f
cwrbn11 rbn11 vss 0.5f
cwrbn12 rbn12 vss 0.5f
cwrbn13 rbn13 vss 0.5f
cwvc1 vc1 vss 0.5f
cwvc2 vc2 vss 0.5f
cwvc3 vc3 vss 0.5f
cwvc4 vc4 vss 0.5f
cwvc5 vc5 vss 0.5f
cwvc6 vc6 vss 0.5f
cwvc7 vc7 vss 0.5f
cwvc8 vc8 vss 0.5f
cwvc9 vc9 vss 0.5f
.ends
