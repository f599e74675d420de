* rx_pair: common-gate receiver and its replica arm
.subckt rx_pair vdd vss pd vinr vcg vsink vfs vfr_lp

* signal arm
* 20 um at 100 uA gives gm + gmb near 1.9 mS, and with the load working against rds pd sees about 0.65 kOhm
xmcs vfs vcg pd vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8
* 4.5 kOhm load sets about 0.5 V of drop at 110 uA
* Loads and degeneration are two series halves, as drawn for the common centroid.
* Every half carries about 0.28 kOhm of contact heads, which the lengths include.
xrlsa vdd rls vss sky130_fd_pr__res_high_po w=1.41 l=8.54
xrlsb rls vfs vss sky130_fd_pr__res_high_po w=1.41 l=8.54
* sink of 80 uA, 4x the bias reference; W/L of 64 keeps Vdsat near 0.12 V under the 0.22 V of Vds
xmsks pd vsink sks vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=37.16 ps=46.45
* 2.5 kOhm degeneration, 0.2 V, keeps the sink noise near 4kT/R
xrdgsa sks dgs vss sky130_fd_pr__res_high_po w=1.41 l=4.22
xrdgsb dgs vss vss sky130_fd_pr__res_high_po w=1.41 l=4.22

* replica arm
xmcr vfr vcg vinr vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=23.2 ps=34.8
xrlra vdd rlr vss sky130_fd_pr__res_high_po w=1.41 l=8.54
xrlrb rlr vfr vss sky130_fd_pr__res_high_po w=1.41 l=8.54
xmskr vinr vsink skr vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=37.16 ps=46.45
xrdgra skr dgr vss sky130_fd_pr__res_high_po w=1.41 l=4.22
xrdgrb dgr vss vss sky130_fd_pr__res_high_po w=1.41 l=4.22

* replica low-pass, about 2 MHz, so the replica adds little noise
* The capacitor returns to the supply, so vfr_lp keeps the ripple that vfs carries
* and postamp1 sees it as common mode.
xrf vfr vfr_lp vss sky130_fd_pr__res_high_po w=0.35 l=52.9
xcf vfr_lp vddc sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* vfs lags the supply by the pole of RLs and its node, so the capacitor takes
* vdd through a pole of the same time constant, about 0.15 ns. A large capacitor
* and a small resistor keep the added noise low.
xrr vdd vddc vss sky130_fd_pr__res_high_po w=1.41 l=1.5
xcr vss vddc sky130_fd_pr__cap_mim_m3_1 w=10 l=9.4
.ends
