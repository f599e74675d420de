# Kakrel

Kakrel is a photocurrent receiver front end for a SKY130 optical-link chip. A common-gate NMOS takes the
photodiode current at its source, so the 300 fF of the diode sees about 0.63 kOhm and its pole sits near 530 MHz.
A res_high_po load turns the current into a voltage, a matched replica arm gives the reference side, and a
two-stage degenerated post-amplifier brings the differential transimpedance to about 41 kOhm at tt. At power-up a
successive-approximation search in SystemVerilog steers a 6-bit current DAC into the input until a StrongARM
comparator finds the output offset within half a step. The receiver pair and the first post-amplifier stage are
drawn, and every testbench simulates their extracted netlists.

```
                vdd                         vdd
                 |                           |
                RLs                         RLr                       replica arm
                 +--- vfs ---------+         +--- vfr --[Rf]--+-- vfr_lp
    vcg (MIM) --Mcs                |   vcg --Mcr              |  (MIM)
                 |                 |          |               |
  pd o-----------+ <-- trim DAC    |          + vinr <-- pedestal, half-step
  photodiode     |                 |          |     Rdum 10k
  (bench)      sink+Rdeg           |        sink+Rdeg
                                   |                          |
                                   +---> postamp1 <-----------+
                                           ---> postamp2 ---> outp, outn (100 fF each)
                                                    |
                        clk --> cal_if clock gate --> comparator --> cmp
                                                                      |
                          sar_cal (d_cosim) <-------------------------+
                              --> trim[5:0], search, cal_done --> cal_if drivers --> trim DAC
```

## Results

The datasheet ([Kakrel photocurrent receiver](doc/datasheet.md)) gives every row at every corner, the plots, the
supply current and rejection, and the model's long records. Every figure below comes from one CI run (`.ci/run`,
which makes `make check`) on commit 542658e, copied from build/signoff/kakrel/spec/table.md of that run, and the
plots are drawn from the same run by `make plots`. All three configurations end in SIGNOFF PASS, and
signoff/pending is empty. rx_pair and postamp1 are simulated from their extracted layouts (capacitance only).
bias, trim_dac, postamp2, comparator and cal_if are still schematics with estimated wire loads, which is why
signoff calls the status of every analog row "on the schematic". The model bandwidth row compares the Python model
with the transistors at each corner, the logic rows come from RTL simulation, and the slack and violation rows from
the routed sar_cal.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential transimpedance at 1 MHz | at least 20 | 27.957 | kOhm | ff_hot | 27.957 | 52.786 | met on the schematic |
| -3 dB bandwidth of the transimpedance | at least 100 | 214.08 | MHz | ss_hot | 214.08 | 309.3 | met on the schematic |
| -3 dB bandwidth, stretch goal | at least 200 | 214.08 | MHz | ss_hot | 214.08 | 309.3 | met on the schematic (stretch) |
| spread of the 1 MHz transimpedance as Cpd steps 150, 300, 450 fF | at most 3 | 0.00069002 | % | ff_cold | 0.0001445 | 0.00069002 | met on the schematic |
| input-referred noise, 10 kHz to 100 MHz | at most 100 | 56.864 | nA | ss_hot | 56.864 | 56.864 | met on the schematic |
| input-referred noise, stretch goal | at most 50 | 56.864 | nA | ss_hot | 56.864 | 56.864 | missed on the schematic (stretch) |
| differential output offset after trim, magnitude | at most 20 | 8.7238 | mV | tt sample 14 | 0.24666 | 8.7238 | met on the schematic |
| differential output offset before trim, magnitude, printed alongside | no limit | 114.3 | mV | tt sample 1 | 9.9167 | 114.3 | measured on the schematic (stretch) |
| clock cycles from reset release to cal_done | at most 100 | 65.562 | cycles | ss_cold | 65.561 | 65.562 | met on the schematic |
| settled differential output change for 20 uA of light, after calibration | at least 400 | 769.03 | mV | tt | 769.03 | 769.03 | met on the schematic |
| vertical eye opening at the best sampling phase, 0 to 20 uA PRBS7 at 125 Mb/s after calibration | at least 250 | 527.46 | mV | ff_hot | 527.46 | 956.01 | met on the schematic |
| supply power during data, from a transient | at most 3 | 2.2147 | mW | tt | 2.2147 | 2.2147 | met on the schematic |
| model bandwidth against the transistors, magnitude of the difference | at most 10 | 4.021 | % | ss_hot | 0.27852 | 4.021 | met on the schematic |
| self-checking bench of the calibration logic around the receiver model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup slack of the routed logic | at least 0 | 0.5013 | ns | tt | 0.5013 | 0.5013 | met |
| worst hold slack of the routed logic | at least 0 | 0.1054 | ns | tt | 0.1054 | 0.1054 | met |
| DRC and routing violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| least vds - vdsat of the receiver, trim DAC and post-amplifier devices, dark and with 20 uA of light | at least 50 | 72.47 | mV | ff_hot | 72.47 | 142.75 | met on the schematic |
| input-referred noise, 10 kHz to 100 MHz, at every corner | at most 100 | 66.054 | nA | ff_hot | 51.547 | 66.054 | met on the schematic |
| differential output offset after trim, magnitude, where the trim range is tightest | at most 20 | 9.6658 | mV | ss_hot sample 11 | 0.25564 | 9.6658 | met on the schematic |
| distance of the final trim code from 0 and 63 | at least 1 | 6 | codes | ss_hot sample 1 | 6 | 31 | met on the schematic |
| dark supply current on the final trim code at every corner, 3 mW at 1.89 V | at most 1587 | 1235.7 | uA | ff_cold | 1195.5 | 1235.7 | met on the schematic |
| dark differential output offset after calibration at every corner, nominal devices | at most 20 | 8.1917 | mV | tt | 3.1309 | 8.1917 | met on the schematic |
| input-referred offset sigma of the comparator | at most 2.5 | 1.7367 | mV | tt, sigma of 16 samples | 1.7367 | 1.7367 | met on the schematic |
| comparator output for +1 mV about its threshold, 50 MHz clock through cal_if | at least 1 | 1 | decision | tt | 1 | 1 | met on the schematic |
| comparator output for -1 mV about its threshold | at most 0 | 0 | decision | tt | 0 | 0 | met on the schematic |
| decisions lost during the reset phase | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| comparator clock to a resolved 1 mV decision, within the 10 ns evaluate phase | at most 8 | 4.705 | ns | ss_hot | 2.07 | 4.705 | met on the schematic |
| differential output offset after trim, magnitude, at ss_cold | at most 20 | 11.938 | mV | ss_cold sample 10 | 1.1613 | 11.938 | met on the schematic |

The drawn cells pass their own configurations in the same run, each at tt, ss_hot and ff_hot on the extracted
netlist:

| Configuration | DRC | LVS | Wiring | Area | Rows (worst) |
|---|---|---|---|---|---|
| signoff/rx_pair.toml | clean | match | 154.7 fF | 2904 um2 | arm transimpedance 3.71 kOhm (3.3 to 6.2), input resistance 0.72 kOhm (0.45 to 0.9) |
| signoff/postamp1.toml | clean | match | 86.2 fF | 752 um2 | gain 2.74 (2.5 to 4), pole 553 MHz (at least 300) |

![Transimpedance at the five corners](doc/transimpedance.png)

![Eye at tt](doc/eye_tt.png)

The stretch rows are printed and gate nothing. The bandwidth stretch (200 MHz) is met at every corner, and the
noise stretch (50 nA at ss_hot) is missed at 56.9 nA. signoff/pending, which CI prints on every run, is empty.

## Gain and bandwidth

Each post-amplifier stage gives A = V_RL (gm/Id)/(1 + x), where V_RL is the 0.5 V load drop and x = gm Rs/2. The
pairs run at gm/Id near 15 and x near 1, so each stage gives about 3.1 at tt and 2.7 at ff_hot. Both stages carry
1.5 times the current of the first plan (180 uA and 270 uA a side into 2.8 and 1.87 kOhm), which moved the ss_hot
bandwidth from 191 to 214 MHz with the core extracted. The front end gives about 4.2 kOhm (RL of 4.5 kOhm less the
share of the current that the 10 kOhm shunt takes).

The ac testbench prints the -3 dB point of each node-to-node ratio. From the same run as the results above:

| Stage | Ratio | Low-frequency value at tt | Pole at tt | Pole at ss_hot |
|---|---|---|---|---|
| input, 300 fF diode | v(pd)/i | 629 Ohm | 529 MHz | 484 MHz |
| front-end load | v(vfs)/v(pd) | 6.66 | 882 MHz | 709 MHz |
| postamp1 | differential out / v(vfs) | 3.14 | 665 MHz | 564 MHz |
| postamp2, 100 fF per side | differential out / in | 3.12 | 610 MHz | 501 MHz |

Together they give 250 MHz at tt and 214 MHz at ss_hot.

## Layout

rx_pair and postamp1 are drawn by one Magic script each (layout/), which places the kit's device generators and
wires them by hand. `make layout` writes build/gds/CELL.gds, and `make layout-plots` draws the pictures below from
those files.

In rx_pair the common-gate devices and the sinks are split in halves and placed dummy, a, b, b, a, dummy, with the
signal arm outside. The loads and degeneration resistors are two series halves each in the same order, with dummy
resistors at the array ends. The dummy shunt, the replica low-pass resistor and its 30 um MIM capacitor sit beside
them. In postamp1 the input pair is a cross-quad, the tails are a 2 by 2 common centroid, the degeneration resistor
sits on the axis between the two sources, and the loads are interleaved D A B B A D.

Every drawn resistor half is a separate kit device with its own contact heads (about 0.28 kOhm each). The
schematics list the same halves with lengths that include the heads, so the extracted values equal the design
values and LVS compares equal lengths.

![rx_pair](doc/layout_rx_pair.png)

![postamp1](doc/layout_postamp1.png)

## Crossings and mismatch

`make crossings` runs the ac, comparator and offset testbenches once at ten crossings of the ranges that the
locked corners leave out (slow and cold at high supply, fast and hot at high supply, passives against transistors,
NMOS against PMOS) and writes doc/crossings.md. Its last run, on commit 3b225d3 with the same circuits, missed
no row. The least bandwidth there is 201.6 MHz (ff devices, 1.71 V, 105 C, passives high), and the least
saturation margin 66.8 mV (ss devices, 1.89 V, 105 C, passives low).

The offset testbench also runs its 16 fixed-seed mismatch samples at ss_hot and ff_cold, where the systematic
offset takes the most of the trim range. The final code stays at least 6 codes from either end, and the trimmed
offset at most 9.7 mV.

## Model

The model (model/, numpy and scipy) describes the chain by four real poles with their gains, the offset before
trim, the current of every DAC bit, the comparator's offset and decision noise, and the input-referred noise
density. Its own testbench (`model`, a command testbench of signoff/kakrel.toml) runs the trim search, the .ac,
the .noise and the DAC operating points on the extracted core at each corner, fits the parameters and compares the
model's bandwidth with the chain's. The poles are least-squares fits of each node ratio from 1 to 400 MHz, because
four poles placed at the -3 dB points of the ratios give a chain 10 to 13% too fast. The model is 0.3 to 4% fast
against the transistors in the run above, and the note Error and noise model gives its equations and parameters.

Two make targets run what CI cannot. `make model-prbs` sends PRBS7 and PRBS15 records of more than 100,000 bits
through the model of each corner with its noise, and `make model-yield` runs the calibration over 10,000 draws a
corner of offset, DAC mismatch and comparator offset and noise, with spreads taken from 16 mismatch samples of the
model and comparator testbenches. Their records, made on commits 593c4db (PRBS) and 51ce63f (yield), are committed in doc/ and summarised in the
datasheet. The least
eye with noise is 535 mV at ff_hot, and the calibration yield is 99.87% or better, the losses being parts at the
ends of the trim range at ss_hot and ff_cold.

## Calibration logic

sar_cal has three testbenches of its own, each a command testbench of signoff/kakrel.toml with rows at tt only.
The figures are from the CI run on commit 542658e.

| Testbench | Contents | Figure |
|---|---|---|
| logic (Verilator) | verif/sar_cal_bench.cpp: 4,000 calibrations against a behavioural receiver with drawn offsets, DAC errors, comparator offset and noise and two settling cycles, then a reset at every half cycle of the search; outputs checked cycle by cycle, final code within one step of a noiseless search, cal_done within 100 cycles | 0 failures |
| logic (Icarus) | verif/sar_cal_reset_tb.sv: clock running and cmp unknown during reset; a second copy with the clock stopped and rst_n low from time zero | 0 unknown outputs |
| flow | flow/: the stock OpenROAD flow on sky130hd at 50 MHz, slow and fast Liberty with a 5% derate, then the platform's KLayout DRC | setup 0.50 ns, hold 0.11 ns, 0 violations |

The comparator's decision arrives up to 18 ns after the launching edge, so sar_cal works out the next code for both
values of the third comparison and cmp only selects between them in sar_cal_select. Icarus takes the change of
rst_n from x to 0 at time zero as a falling edge, so the time-zero copy shows no unknown. Only an initialiser on the
declaration of rst_n gives no edge, and then every output stays unknown until the first clock, which is an effect
of the simulator's event order and is written in the test.

## Sign-off

The project needs the `signoff` command (version 1.6c was used), which judges the testbenches against the
specification's limits at the five corners and on 16 fixed-seed mismatch samples where matching matters. Its last
line is the verdict, and only SIGNOFF PASS is signed off. `make signoff` runs every configuration in signoff/:
kakrel.toml (the whole receiver, kind models) and one configuration of kind analog for each drawn cell. While
rows stand in signoff/pending the verdict of kakrel.toml is SIGNOFF OPEN at best.

Five planted faults are run by signoff in a copy of the project, and each must turn a passing item into a failing
one.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/postamp1_gate_on_wrong_bus.patch | a postamp1 half with its gate on the wrong bus, in the layout | LVS of postamp1 |
| tests/faults/postamp2_degeneration_10x.patch | postamp2 degeneration resistor typed ten times too long | transimpedance row |
| tests/faults/postamp2_wire_load_pf.patch | postamp2 output wire loads typed in pF, which moves the model's output pole to 6 MHz | bandwidth row |
| tests/faults/sar_cal_first_decision_only.patch | each bit follows the first of its three decisions | logic testbench |
| tests/faults/sar_cal_trial_settle_short.patch | each trial code settles one cycle instead of two | logic testbench |

## Running

The tools are ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME,
Magic, Netgen, KLayout, the sky130A PDK under $PDK_ROOT, `signoff`, GNU make, g++ and Python 3. From the project
root:

```
python3 -m pip install -r requirements.txt   # numpy, scipy, matplotlib, pytest
make chip         # build the logic library and the layouts, then the chip testbench at tt
make check        # pytest, then signoff run on every configuration in signoff/
make flow         # sar_cal through the stock OpenROAD flow, into build/flow
make crossings    # the shortest testbenches at the crossings, written to doc/crossings.md
make model-prbs   # long PRBS records through the model, written to doc/
make model-yield  # calibration yield of the model, written to doc/
make plots        # datasheet plots from the last sign-off run, and the layout pictures
make datasheet    # result tables of the datasheet from the last sign-off run
```

`.ci/run` installs what it needs and runs `make check`. Its run on commit 542658e, on a clean clone with an empty
HOME, took 6 min 7 s on 8 cores, of which the spec check of signoff/kakrel.toml took 336 s, the OpenROAD flow
included. The longest single simulation is the chip testbench, about 70 s of one core at each corner.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.80 V nominal, 1.71 to 1.89 V, -40 to 105 C |
| pd | analog in | photodiode cathode side, sits near 0.43 V; light pulls current out of the pin |
| ibias | analog in | 20 uA bench current into an NMOS diode |
| clk | in | 50 MHz clock |
| rst_n | in | active low; its release starts the calibration |
| outp, outn | analog out | differential output, 100 fF per side; light drives outp above outn |
| trim[5:0] | out | calibrated DAC code |
| cal_done | out | high once the code is final, until the next reset |

The photodiode must be dark from before rst_n is released until cal_done rises, because the search takes any
current at pd for offset. Steady light of 20 uA during the search drives the code to 63 and leaves about 0.5 V of
error once the light goes off. rst_n must stay low for at least 1 us after vdd and ibias are up, which is the
time the bias filters and the replica low-pass need to settle.

## Calibration

The logic holds code 100000 with the half-step cell on while the front end settles for 32 cycles. It then decides
bits 5 down to 0, five cycles each: the trial code is set, settles for two cycles, and is compared three times.
The bit is kept when at least two of the three decisions say the output is still positive. The half-step cell
pulls half a unit against the rising code during the search, so the final code leaves at most half a step
(0.2 uA) of residual. cal_done rises 66 cycles after the release of rst_n, and the comparator clock then stops.
The replica low-pass needs about 500 ns to settle once the half-step cell is off, so the testbenches read the
offset after trim 90 cycles after the release, and fail when the search ends later than that allows.

| Phase | Cycles |
|---|---|
| reset synchroniser | 2 |
| settle wait at code 100000 | 32 |
| bits 5 to 0, majority of three each | 30 |
| final code, half-step cell off, cal_done | 2 |

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, plus the analog top level, the logic bridges and the chip |
| rtl/ | sar_cal, its decision mux and its d_cosim wrapper |
| benches/ | ngspice testbenches and their post-processing scripts |
| layout/ | Magic scripts of the drawn cells, and the script that draws their pictures |
| crossings/ | the crossing corners and the script that runs them |
| model/ | the error and noise model, its testbench, its long records and the eye measurement |
| verif/ | the Verilator testbench and the Icarus reset test of sar_cal |
| flow/ | the OpenROAD flow configuration, constraints and report script of sar_cal |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases; test inputs written by the project are in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design notes, model note and records, crossings, plots |
