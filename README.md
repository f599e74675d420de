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

Every figure below comes from one CI run (`.ci/run`, which makes `make check`) on commit 8be320d, copied from
build/signoff/kakrel/spec/table.md of that run, and the plots are drawn from the same run by `make plots`.
rx_pair and postamp1 are simulated from their extracted layouts (capacitance only). bias, trim_dac, postamp2,
comparator and cal_if are still schematics with estimated wire loads, which is why signoff calls every status
"on the schematic". No figure comes from a model.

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
| model bandwidth against the transistors, magnitude of the difference | at most 10 |  | % |  |  |  | not measured |
| self-checking bench of the calibration logic around the receiver model | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| DRC and routing violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| least vds - vdsat of the receiver, trim DAC and post-amplifier devices, dark and with 20 uA of light | at least 50 | 72.47 | mV | ff_hot | 72.47 | 142.75 | met on the schematic |
| input-referred noise, 10 kHz to 100 MHz, at every corner | at most 100 | 66.054 | nA | ff_hot | 51.547 | 66.054 | met on the schematic |
| differential output offset after trim, magnitude, where the trim range is tightest | at most 20 | 9.6658 | mV | ss_hot sample 11 | 0.25564 | 9.6658 | met on the schematic |
| distance of the final trim code from 0 and 63 | at least 1 | 6 | codes | ss_hot sample 1 | 6 | 31 | met on the schematic |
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

The stretch rows are printed and gate nothing. Rows that are not built yet are listed in signoff/pending, which
CI prints on every run.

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

## Sign-off

The project needs the `signoff` command (version 1.6c was used), which judges the testbenches against the
specification's limits at the five corners and on 16 fixed-seed mismatch samples where matching matters. Its last
line is the verdict, and only SIGNOFF PASS is signed off. `make signoff` runs every configuration in signoff/:
kakrel.toml (the whole receiver, kind models) and one configuration of kind analog for each drawn cell. While
rows stand in signoff/pending the verdict of kakrel.toml is SIGNOFF OPEN at best.

Two planted faults are run by signoff in a copy of the project. A postamp1 half with its gate on the wrong bus
must fail LVS (tests/faults/postamp1_gate_on_wrong_bus.patch), and a postamp2 degeneration resistor typed ten
times too long must fail the transimpedance row (tests/faults/postamp2_degeneration_10x.patch).

## Running

The tools are ngspice 45, Verilator, Magic, Netgen, KLayout, the sky130A PDK under $PDK_ROOT, `signoff`, GNU make
and Python 3. From the project root:

```
python3 -m pip install -r requirements.txt   # numpy, matplotlib, pytest
make chip        # build the logic library and the layouts, then the chip testbench at tt
make check       # pytest, then signoff run on every configuration in signoff/
make crossings   # the shortest testbenches at the crossings, written to doc/crossings.md
make plots       # datasheet plots from the last sign-off run, and the layout pictures
```

`.ci/run` installs what it needs and runs `make check`. Its run on commit 8be320d, on a clean clone with an empty
HOME, took 6 min 6 s on 8 cores, of which the spec check of signoff/kakrel.toml took 333 s. The longest single
simulation is the chip testbench, about 70 s of one core at each corner.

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
| rtl/ | sar_cal and its d_cosim wrapper |
| benches/ | ngspice testbenches and their post-processing scripts |
| layout/ | Magic scripts of the drawn cells, and the script that draws their pictures |
| crossings/ | the crossing corners and the script that runs them |
| model/ | the eye measurement |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases; test inputs written by the project are in tests/cases, planted faults in tests/faults |
| doc/ | design review, design notes, crossings, plots |
