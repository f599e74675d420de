# Kakrel

Kakrel is a photocurrent receiver front end for a SKY130 optical-link chip. A common-gate NMOS takes the
photodiode current at its source, so the 300 fF of the diode sees about 0.6 kOhm and its pole sits near 540 MHz.
A res_high_po load turns the current into a voltage, a matched replica arm gives the reference side, and a
two-stage degenerated post-amplifier brings the differential transimpedance to about 41 kOhm at tt. At power-up a
successive-approximation search in SystemVerilog steers a 6-bit current DAC into the input until a StrongARM
comparator finds the output offset within half a step.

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

Every figure below comes from one run of `signoff run signoff/kakrel.toml` (the run that `make check` makes) on
the tree of this commit, copied from its build/signoff/kakrel/spec/table.md. The plots are drawn from the same run
by `make plots`. The netlists are the hand-written schematics with estimated wire loads. No
block is drawn yet, so no figure is from an extracted layout, and none is from the model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential transimpedance at 1 MHz | at least 20 | 27.006 | kOhm | ff_hot | 27.006 | 54.164 | met on the schematic |
| -3 dB bandwidth of the transimpedance | at least 100 | 196.83 | MHz | ss_hot | 196.83 | 291.15 | met on the schematic |
| -3 dB bandwidth, stretch goal | at least 200 | 196.83 | MHz | ss_hot | 196.83 | 291.15 | missed on the schematic (stretch) |
| spread of the 1 MHz transimpedance as Cpd steps 150, 300, 450 fF | at most 3 | 0.00043516 | % | ff_cold | 0.00012117 | 0.00043516 | met on the schematic |
| input-referred noise, 10 kHz to 100 MHz | at most 100 | 58.822 | nA | ss_hot | 58.822 | 58.822 | met on the schematic |
| input-referred noise, stretch goal | at most 50 | 58.822 | nA | ss_hot | 58.822 | 58.822 | missed on the schematic (stretch) |
| differential output offset after trim, magnitude | at most 20 | 8.1778 | mV | tt sample 14 | 0.3727 | 8.1778 | met on the schematic |
| differential output offset before trim, magnitude, printed alongside | no limit | 88.892 | mV | tt sample 1 | 14.183 | 153.1 | measured on the schematic (stretch) |
| clock cycles from reset release to cal_done | at most 100 | 65.562 | cycles | ff_cold | 65.562 | 65.562 | met on the schematic |
| settled differential output change for 20 uA of light, after calibration | at least 400 | 755.14 | mV | tt | 755.14 | 755.14 | met on the schematic |
| vertical eye opening at the best sampling phase, 0 to 20 uA PRBS7 at 125 Mb/s after calibration | at least 250 | 510.85 | mV | ff_hot | 510.85 | 957.01 | met on the schematic |
| supply power during data, from a transient | at most 3 | 1.6393 | mW | tt | 1.6393 | 1.6393 | met on the schematic |
| model bandwidth against the transistors, magnitude of the difference | at most 10 |  | % |  |  |  | not measured |
| self-checking bench of the calibration logic around the receiver model | at most 0 |  | failures |  |  |  | not measured |
| outputs unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| worst setup slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| DRC and routing violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| dark differential output offset after calibration at every corner, nominal devices | at most 20 | 8.2493 | mV | ss_hot | 2.0866 | 8.2493 | met on the schematic |
| input-referred offset sigma of the comparator | at most 2.5 | 1.7463 | mV | tt, sigma of 16 samples | 1.7463 | 1.7463 | met on the schematic |
| comparator output for +1 mV about its threshold, 50 MHz clock through cal_if | at least 1 | 1 | decision | tt | 1 | 1 | met on the schematic |
| comparator output for -1 mV about its threshold | at most 0 | 0 | decision | tt | 0 | 0 | met on the schematic |
| decisions lost during the reset phase | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| comparator clock to a resolved 1 mV decision, within the 10 ns evaluate phase | at most 8 | 4.7 | ns | ss_hot | 2.1 | 4.7 | met on the schematic |
| differential output offset after trim, magnitude, at ss_cold | at most 20 | 11.179 | mV | ss_cold sample 16 | 0.50966 | 11.179 | met on the schematic |

![Transimpedance at the five corners](doc/transimpedance.png)

![Eye at tt](doc/eye_tt.png)

The stretch rows are printed and gate nothing. Rows that are not built yet are listed in signoff/pending, which
CI prints on every run.

## Gain and bandwidth

Each post-amplifier stage gives A = V_RL (gm/Id)/(1 + x), where V_RL is the 0.5 V load drop and x = gm Rs/2. The
pairs run at gm/Id near 15 and x near 1, so each stage gives about 3.1 at tt and 2.7 at ff_hot. The front end gives
about 4.2 kOhm (RL of 4.5 kOhm less the share of the current that the 10 kOhm shunt takes).

The ac bench prints the -3 dB point of each node-to-node ratio. At tt (same run as the results above):

| Stage | Ratio | Low-frequency value | Pole |
|---|---|---|---|
| input, 300 fF diode | v(pd)/i | 632 Ohm | 543 MHz |
| front-end load | v(vfs)/v(pd) | 6.6 | 1.12 GHz |
| postamp1 | differential out / v(vfs) | 3.14 | 679 MHz |
| postamp2, 100 fF per side | differential out / in | 3.15 | 446 MHz |

Together they give 234 MHz at tt and 197 MHz at ss_hot, where every pole is about 0.85 of its tt value.

## Sign-off

The project needs the `signoff` command (version 1.6c was used), which judges the benches against the
specification's limits at the five corners and on 16 fixed-seed mismatch samples where matching matters. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is
SIGNOFF OPEN at best.

## Running

The tools are ngspice 45, Verilator, the sky130A PDK under $PDK_ROOT, `signoff`, GNU make and Python 3 with
numpy and pytest. From the project root:

```
make chip     # build the logic library, then the chip testbench at tt (calibration, PRBS7 eye, power)
make check    # pytest, then signoff run signoff/kakrel.toml
```

`.ci/run` installs what it needs and runs `make check`. One whole run of it on a clean clone with an empty HOME
took 5 min 9 s on 8 cores, of which the spec check of `signoff run` took 284 s. The longest single simulation is the chip
testbench at ss_hot, which took 42 s of one core when run alone
(`signoff sim signoff/kakrel.toml chip --corner ss_hot`).

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.80 V nominal, 1.71 to 1.89 V, -40 to 105 C |
| pd | analog in | photodiode cathode side, sits near 0.35 V; light pulls current out of the pin |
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

| Phase | Cycles |
|---|---|
| reset synchroniser | 2 |
| settle wait at code 100000 | 32 |
| bits 5 to 0, majority of three each | 30 |
| final code, half-step cell off, cal_done | 2 |

## Layout

No block is drawn yet. rx_pair and postamp1 will be drawn common-centroid by Magic scripts from the PDK's device
generators, checked with netgen and re-simulated after extraction.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, plus the analog top level, the logic bridges and the chip |
| rtl/ | sar_cal and its d_cosim wrapper |
| benches/ | ngspice testbenches and their post-processing scripts |
| model/ | the eye measurement |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases; test inputs written by the project are in tests/cases |
| doc/ | design review, design notes |
