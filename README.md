# Kakrel

Kakrel is a photocurrent receiver front end for a SKY130 optical-link chip. A common-gate NMOS takes the
photodiode current at its source, so the 300 fF of the diode sees about 0.63 kOhm and its pole sits near 530 MHz.
A res_high_po load turns the current into a voltage, a matched replica arm gives the reference side, and a
two-stage degenerated post-amplifier brings the differential transimpedance to about 41 kOhm at tt. At power-up a
successive-approximation search in SystemVerilog steers a 6-bit current DAC into the input until a StrongARM
comparator finds the output offset within half a step. All seven cells are drawn, and every testbench simulates
their extracted netlists.

Behind the receiver sits an AC-coupled limiting amplifier on its own supply, vdd_la. Three cascoded stages decide
each bit about the mean of the light, a 4-bit slice DAC moves that threshold, and a CML output and a CMOS data pin
carry the bits out. A loss-of-signal detector rectifies the modulation after the second stage and compares it
with a replica path, with 3.5 dB of hysteresis, and los can squelch both outputs. These six cells are schematics
so far.

```
                vdd                         vdd
                 |                           |
                RLs                         RLr                       replica arm
                 +--- vfs ---------+         +--- vfr --[Rf]--+-- vfr_lp
    vcg (MIM) --Mcs                |   vcg --Mcr              |  Cf (MIM)
                 |                 |          |               |
  pd o-----------+ <-- trim DAC    |          + vinr <-- pedestal, half-step
  photodiode     |                 |          |     shunt sink (bias cell)
  (bench)      sink+Rdeg           |        sink+Rdeg
                                   |               Cf returns to vdd through Rr, with Cr to vss
                                   +---> postamp1 <-----------+
                                           ---> postamp2 ---> outp, outn (100 fF each)
                                                    |
                        clk --> cal_if clock gate --> comparator --> cmp
                                                                      |
                          sar_cal (d_cosim) <-------------------------+
                              --> trim[5:0], search, cal_done --> cal_if drivers --> trim DAC

  outp, outn --Cac--> stage 1 (slice DAC) --> stage 2 --> stage 3 --> CML out --> dout_p, dout_n, data
                                                  |                        ^
                                                  +--> 100 ns high-pass, rectifier --+--> los (squelch)
                          bias cell ila --> replicas of stages 1, 2 and rectifier --+
```

## Results

The datasheet ([Kakrel photocurrent receiver](doc/datasheet.md)) gives every row at every corner, the plots, the
supply current and rejection, the overload recovery, the trim range, the limiting amplifier and the model's long
records. Every figure below comes from one CI run (`.ci/run`, which makes `make check`) on commit fd7bb6d, copied from
build/signoff/kakrel/spec/table.md of that run, and the plots are drawn from the same run by `make plots`. Seven
configurations end in SIGNOFF PASS and signoff/kakrel.toml in SIGNOFF OPEN, with the amplifier's offset the one row
in signoff/pending. Every receiver cell is simulated from its extracted layout (capacitance only), with the fingers of
each device merged back into one device as its schematic writes it (layout/merge_fingers.py). The limiting
amplifier's and detector's cells are schematics, so signoff reports the rows of the testbenches that simulate them
as met "on the schematic", and the receiver's own rows as met. The model bandwidth
row compares the Python model with the transistors at each corner, the logic rows come from RTL simulation, and the
slack and violation rows from the routed sar_cal.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential transimpedance at 1 MHz | at least 20 | 27.815 | kOhm | ff_hot | 27.815 | 53.053 | met |
| -3 dB bandwidth of the transimpedance | at least 100 | 202.96 | MHz | ss_hot | 202.96 | 292.93 | met |
| -3 dB bandwidth, stretch goal | at least 200 | 202.96 | MHz | ss_hot | 202.96 | 292.93 | met (stretch) |
| spread of the 1 MHz transimpedance as Cpd steps 150, 300, 450 fF | at most 3 | 0.00054719 | % | ff_cold | 4.1281e-05 | 0.00054719 | met |
| input-referred noise, 10 kHz to 100 MHz | at most 100 | 56.836 | nA | ss_hot | 56.836 | 56.836 | met |
| input-referred noise, stretch goal | at most 50 | 56.836 | nA | ss_hot | 56.836 | 56.836 | missed (stretch) |
| differential output offset after trim, magnitude | at most 20 | 8.8167 | mV | tt sample 9 | 0.063491 | 8.8167 | met |
| differential output offset before trim, magnitude, printed alongside | no limit | 74.859 | mV | tt sample 1 | 0.26436 | 149.91 | measured (stretch) |
| clock cycles from reset release to cal_done | at most 100 | 65.562 | cycles | ss_hot | 65.56 | 65.562 | met on the schematic |
| settled differential output change for 20 uA of light, after calibration | at least 400 | 764.1 | mV | tt | 764.1 | 764.1 | met on the schematic |
| vertical eye opening at the best sampling phase, 0 to 20 uA PRBS7 at 125 Mb/s after calibration | at least 250 | 523.94 | mV | ff_hot | 523.94 | 957.11 | met on the schematic |
| supply power during data, from a transient | at most 3 | 2.2163 | mW | tt | 2.2163 | 2.2163 | met on the schematic |
| model bandwidth against the transistors, magnitude of the difference | at most 10 | 5.1066 | % | ss_hot | 0.88931 | 5.1066 | met |
| self-checking bench of the calibration logic around the receiver model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup slack of the routed logic | at least 0 | 0.5013 | ns | tt | 0.5013 | 0.5013 | met |
| worst hold slack of the routed logic | at least 0 | 0.1054 | ns | tt | 0.1054 | 0.1054 | met |
| DRC and routing violations of the routed logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| least vds - vdsat of the bias, receiver, trim DAC unit and post-amplifier devices, dark and with 20 uA of light | at least 50 | 53.788 | mV | ss_hot | 53.788 | 125.64 | met |
| input-referred noise, 10 kHz to 100 MHz, at every corner | at most 100 | 65.755 | nA | ff_hot | 50.658 | 65.755 | met |
| differential output offset after trim, magnitude, where the trim range is tightest | at most 20 | 9.9805 | mV | ss_hot sample 1 | 0.10257 | 9.9805 | met |
| distance of the final trim code from 0 and 63 | at least 1 | 10 | codes | ff_cold sample 2 | 10 | 31 | met |
| dark supply current on the final trim code at every corner, 3 mW at 1.89 V | at most 1587 | 1226.4 | uA | ff_cold | 1201.7 | 1226.4 | met |
| differential output for 10 mV on vdd, worst of 1, 10 and 100 MHz | at most 10 | 7.2441 | mV | ss_cold | 2.913 | 7.2441 | met |
| dark differential output offset after calibration at every corner, nominal devices | at most 20 | 7.5345 | mV | ss_cold | 2.3023 | 7.5345 | met on the schematic |
| input-referred offset sigma of the comparator | at most 2.5 | 1.7403 | mV | tt, sigma of 16 samples | 1.7403 | 1.7403 | met |
| comparator output for +1 mV about its threshold, 50 MHz clock through cal_if | at least 1 | 1 | decision | tt | 1 | 1 | met |
| comparator output for -1 mV about its threshold | at most 0 | 0 | decision | tt | 0 | 0 | met |
| decisions lost during the reset phase | at most 0 | 0 | errors | tt | 0 | 0 | met |
| comparator clock to a resolved 1 mV decision, within the 10 ns evaluate phase | at most 8 | 5.895 | ns | ss_hot | 2.77 | 5.895 | met |
| differential output offset after trim, magnitude, at ss_cold | at most 20 | 10.17 | mV | ss_cold sample 10 | 3.1773 | 10.17 | met |
| limiting amplifier small-signal gain, outp/outn to the third stage | at least 30 | 35.265 | dB | ff_hot | 35.265 | 46.454 | met on the schematic |
| limiting amplifier -3 dB bandwidth alone, outp/outn to the third stage | at least 300 | 402.69 | MHz | ss_hot | 402.69 | 558.92 | met on the schematic |
| -3 dB bandwidth from the photocurrent to the third stage | at least 150 | 181.4 | MHz | ss_hot | 181.4 | 259.24 | met on the schematic |
| coupling high-pass corner | at most 150 | 131.26 | kHz | ff_cold | 77.943 | 131.26 | met on the schematic |
| load on each receiver output from the coupling and the amplifier, most from 100 MHz to 1 GHz | at most 100 | 86.582 | fF | ss_cold | 83.274 | 86.582 | met on the schematic |
| limiting amplifier input-referred offset sigma | at most 2 | 2.2041 | mV | tt, sigma of 16 samples | 2.2041 | 2.2041 | missed on the schematic |
| wrong decisions of data over the last 120 bits of 0 to 2 uA PRBS7 at 125 Mb/s | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| wrong decisions of data after the first 30 bits of the chip testbench's 0 to 20 uA PRBS7 | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| los high while dark, at the end of the calibration | at least 1 | 1 | level | tt | 1 | 1 | met on the schematic |
| los high at any time during the last 64 bits of the chip testbench's data | at most 0 | 0 | level | tt | 0 | 0 | met on the schematic |
| quasi-static square-wave light, peak to peak, at which los asserts, default los_th, slice -7, 0 and +7 | at least 0.4, at most 1.2 | 0.50694 | uA | ss_cold | 0.50694 | 0.88075 | met on the schematic |
| quasi-static square-wave light, peak to peak, at which los deasserts, default los_th, slice -7, 0 and +7 | at most 2 | 1.3609 | uA | ff_hot | 0.70787 | 1.3609 | met on the schematic |
| los hysteresis, default los_th, slice -7, 0 and +7 | at least 2, at most 6 | 2.8655 | dB | ss_cold | 2.8655 | 3.7798 | met on the schematic |
| los assert level over mismatch | at least 0.4, at most 1.2 | 0.43266 | uA | ss_cold sample 16 | 0.43266 | 1.0173 | met on the schematic |
| los deassert level over mismatch | at most 2 | 1.5359 | uA | ff_hot sample 12 | 0.64437 | 1.5359 | met on the schematic |
| los hysteresis over mismatch | at least 2, at most 6 | 2.3489 | dB | ss_cold sample 10 | 2.3489 | 5.1433 | met on the schematic |
| los transitions on a slow ramp of the light down through the assert level, and on one back up through the deassert level, with noise | at least 1, at most 1 | 1 | transitions | tt | 1 | 1 | met on the schematic |
| los assert after 0 to 20 uA PRBS7 goes dark | at most 5 | 0.6911 | us | ff_hot | 0.338 | 0.6911 | met on the schematic |
| los deassert after 0 to 2 uA PRBS7 appears 3.5 us after full-scale light goes dark | at most 5 | 0.644 | us | ss_cold | 0.312 | 0.644 | met on the schematic |
| transitions of dout and data while los is high with squelch_en high | at most 0 | 0 | transitions | tt | 0 | 0 | met on the schematic |
| dout_p - dout_n peak to peak into 100 fF per side | at least 400 | 594.36 | mV | ff_cold | 594.36 | 824.54 | met on the schematic |
| power of the limiting amplifier and detector from vdd_la during data | at most 2.5 | 1.6773 | mW | tt | 1.6773 | 1.6773 | met on the schematic |

Each drawn cell passes its own configuration in the same run, at tt, ss_hot and ff_hot on the extracted netlist,
and each but rx_pair has a planted layout fault that LVS catches:

| Configuration | DRC | LVS | Wiring | Area | Rows (worst) |
|---|---|---|---|---|---|
| signoff/rx_pair.toml | clean | match | 190.0 fF | 2703 um2 | arm transimpedance 3.71 kOhm (3.3 to 6.2), input resistance 0.62 kOhm (0.45 to 0.9) |
| signoff/postamp1.toml | clean | match | 86.2 fF | 752 um2 | gain 2.74 (2.5 to 4), pole 544 MHz (at least 300) |
| signoff/postamp2.toml | clean | match | 120.2 fF | 1025 um2 | gain 2.74 (2.5 to 4), pole 513 MHz into 100 fF and the comparator (at least 300) |
| signoff/trim_dac.toml | clean | match | 1130.9 fF | 3548 um2 | worst bit against its binary weight 0.19% (at most 1%) |
| signoff/bias.toml | clean | match | 1403.5 fF | 5910 um2 | shunt sink 43.0 uA (36 to 48), input sink copy 76.6 uA (70 to 84), DAC unit 391 nA (350 to 440), limiting amplifier sink 20.3 to 20.4 uA (18 to 22) |
| signoff/comparator.toml | clean | match | 83.5 fF | 509 um2 | +1 mV decided high and -1 mV low at 50 MHz through cal_if |
| signoff/cal_if.toml | clean | match | 121.2 fF | 631 um2 | driver delay into the trim DAC's switches 0.39 ns (at most 1) |

![Transimpedance at the five corners](doc/transimpedance.png)

![Eye at tt](doc/eye_tt.png)

The stretch rows are printed and gate nothing. The bandwidth stretch (200 MHz) is met at every corner, 203.0 MHz
at ss_hot, and the noise stretch (50 nA at ss_hot) is missed at 56.8 nA. The bias cell gives 25 nA of that, and
without it 50.8 nA would remain, so the stretch needs a quieter input stage than the headroom at ss_cold allows
(note Noise stretch out of reach with this input stage). signoff/pending, which CI prints on every run, holds one
row, the limiting amplifier's offset.

## Gain and bandwidth

Each post-amplifier stage gives A = V_RL (gm/Id)/(1 + x), where V_RL is the 0.5 V load drop and x = gm Rs/2. The
pairs run at gm/Id near 15 and x near 1, so each stage gives about 3.1 at tt and 2.7 at ff_hot. postamp1 carries
180 uA a side into 2.8 kOhm and postamp2 270 uA into 1.87 kOhm. The front end gives about 4.2 kOhm (RL of 4.5 kOhm
less the share of the current that the bench's 10 kOhm shunt takes).

The ac testbench prints the -3 dB point of each node-to-node ratio. From the same run as the results above:

| Stage | Ratio | Low-frequency value at tt | Pole at tt | Pole at ss_hot |
|---|---|---|---|---|
| input, 300 fF diode | v(pd)/i | 627 Ohm | 533 MHz | 488 MHz |
| front-end load | v(vfs)/v(pd) | 6.67 | 894 MHz | 720 MHz |
| postamp1 | differential out / v(vfs) | 3.14 | 552 MHz | 469 MHz |
| postamp2, 100 fF per side and the comparator | differential out / in | 3.12 | 594 MHz | 489 MHz |

Together they give 238 MHz at tt and 203 MHz at ss_hot.

## Supply, trim range and overload

vfs hangs from vdd through its load, so supply ripple reaches it one to one. The replica low-pass capacitor Cf
returns to vdd too, through Rr (0.5 kOhm) with Cr (188 fF) to vss, whose pole matches that of vfs, so vfr_lp
carries the same ripple and postamp1 sees it as common mode. The supply_ripple row holds the output for 10 mV on
vdd to 10 mV at 1, 10 and 100 MHz, and the worst is 7.2 mV at 1 MHz at ss_cold.

The bench's 10 kOhm shunt draws about 42 uA from pd, and the replica side draws the same from a sink in the bias
cell, built like the input sinks' degenerated reference. pd follows the poly through the replica stack, so this
spread is what remains of the offset before trim. The trim search ends at codes 30, 44, 39, 20 and 19 at tt,
ss_hot, ss_cold, ff_hot and ff_cold, and the model works out that the range covers at least 4.61 sigma of mismatch
either way at every corner.

After strong light the dark output carries a tail of about 10 mV that halves in about 50 ns, from charge that the
overdriven postamp1 pushes into vfr_lp. The datasheet gives it at every corner.

`make records` runs what CI leaves out and writes doc/records.md: the overload burst at every corner, the eye with
10 mV of 10 MHz ripple on vdd during the data (4 to 5 mV lost at tt, ss_cold and ff_hot), and the calibration with
the bench shunt at 9 and 11 kOhm (codes 10 to 58, trimmed offset at most 10.1 mV). Its last run was on commit
bc564f1, the circuits of the CI run above.

## Limiting amplifier and loss of signal

The limiting amplifier takes outp and outn through 1 pF coupling capacitors, biased from vcm_la by 1.39 MOhm, so
it decides each bit about the mean of the light. The high-pass corner is 78 to 131 kHz, and clamps hold the inputs
at vcm_la while cal_done is low. Three cascoded, resistively loaded NMOS stages give 35.3 to 46.5 dB and at least
402 MHz from outp and outn, and the chain from the photocurrent keeps at least 181 MHz. Each receiver output sees
at most 86.6 fF at 100 MHz to 1 GHz (97.3 fF at 10 MHz). The slice DAC moves the threshold by about 3 mV a step
(codes -7 to +7), la_out drives dout_p and dout_n as CML into 100 fF each (at least 594 mV peak to peak) and data
as CMOS, and 0 to 2 uA of PRBS7 is decided without error at every corner. The amplifier and the detector take
1.68 mW from vdd_la at tt.

The loss-of-signal detector rectifies stage 2's output behind its own 100 ns high-pass and compares it with the
same rectifier fed through replicas of stages 1 and 2 from a reference current in a res_high_po string, so the
threshold follows the receiver's load resistors. While los is high the reference current is 1.5 times larger, which
is the 3.5 dB of hysteresis. At the default los_th, los asserts at 0.43 to 1.02 uA of quasi-static square-wave
light, peak to peak, and deasserts at most at 1.54 uA, with 2.35 to 5.14 dB of hysteresis, at every corner, over the
16 samples at ff_hot and ss_cold and at slice -7, 0 and +7. PRBS7 at 125 Mb/s needs somewhat more light than these
levels. los asserts 0.34 to 0.69 us after full-scale light goes dark, and deasserts 0.31 to 0.64 us after 0 to 2 uA
PRBS7 appears 3.5 us after full-scale light goes dark. Light that appears after a longer dark period, such as the
first light after cal_done, deasserts los later, because the step of its mean through the coupling holds stages 1
and 2 at their limit until the coupling settles. With squelch_en high, dout and data hold still while los is high.
None of these blocks has a feedback amplifier or a self-biased stage; the chatter testbench ramps the light through
both levels with noise, and los makes exactly one transition each way.

The amplifier's input-referred offset is the one open row: 2.20 mV of sigma over the 16 fixed-seed samples at tt
against 2 mV. The first pair's area, which sets the offset, is bounded by the receiver's 100 fF load, and the three
attempts are in the design notes. The datasheet gives every figure at every corner and the levels at each slice code.

## Layout

Every cell is drawn by one Magic script (layout/), which places the kit's device generators and wires them by
hand. `make layout` writes build/gds/CELL.gds, `make merged` extracts each through `signoff extract` and merges the
fingers for the receiver's testbenches, and `make layout-plots` draws the pictures below.

| Cell | Matching |
|---|---|
| rx_pair | common-gate devices, sinks, loads and degeneration halves interleaved dummy, a, b, b, a, dummy, signal arm outside |
| postamp1, postamp2 | cross-quad input pair, tails in a 2 by 2 common centroid, degeneration on the axis, loads D A B B A D |
| trim_dac | one array of 96 unit positions with every bit spread symmetrically about its centre and a ring of dummies; bit lines in metal4 over a vss plate; switches in a row beside the array |
| bias | the three PMOS mirrors in one array D A B C C B A D, the NMOS diode with its copy A B B A, the sink reference interleaved with the shunt sink |
| comparator | two mirrored halves about the axis, input pair as a cross-quad, latch and precharge devices side by side |
| cal_if | the seven bit drivers in a row, then the clock gate and its buffer |

Every drawn resistor half is a separate kit device with its own contact heads (about 0.28 kOhm each). The
schematics list the same halves with lengths that include the heads, so the extracted values equal the design
values and LVS compares equal lengths.

![rx_pair](doc/layout_rx_pair.png)

![trim_dac](doc/layout_trim_dac.png)

The pictures of the other cells are in the datasheet.

## Crossings and mismatch

`make crossings` runs the ac, comparator, offset, la_ac and los_levels testbenches once at ten crossings of the
ranges that the locked corners leave out (slow and cold at high supply, fast and hot at high supply, passives against
transistors, NMOS against PMOS) and writes doc/crossings.md. Its last run, on commit 09e43f1, missed only the
bandwidth stretch, at 190.3 MHz (ff devices, 1.71 V, 105 C, passives high) and 193.1 MHz (fs devices, 1.71 V, 105 C,
passives high), against 200. The least saturation margin there is 58.9 mV (fs_hot), and calibration with nominal
devices ends at least 12 codes from either end. The limiting amplifier keeps at least 34.4 dB and 379 MHz, the chain
169 MHz, and the loss-of-signal levels stay inside their rows with nominal devices; the least hysteresis is 2.50 dB
at ff devices, 1.89 V, -40 C with passives high, thinner than the 2.87 dB of the locked corners.

The offset testbench also runs its 16 fixed-seed mismatch samples at ss_hot, ss_cold and ff_cold, where the
systematic offset takes the most of the trim range or the transimpedance is highest. In the CI run above the final
code stays at least 10 codes from either end, and the trimmed offset is at most 10.8 mV.

## Model

The model (model/, numpy and scipy) describes the chain by four real poles with their gains, the offset before
trim, the current of every DAC bit, the comparator's offset and decision noise, and the input-referred noise
density. Its own testbench (`model`, a command testbench of signoff/kakrel.toml) runs the trim search, the .ac,
the .noise and the DAC operating points on the extracted chain at each corner, fits the parameters and compares the
model's bandwidth with the chain's. The poles are least-squares fits of each node ratio from 1 to 400 MHz. The
model is 0.9 to 5.1% fast against the transistors in the run above, and the note Error and noise model gives its
equations and parameters.

Two make targets run what CI cannot. `make model-prbs` sends PRBS7 and PRBS15 records of more than 100,000 bits
through the model of each corner with its noise, and `make model-yield` runs the calibration over 100,000 draws a
corner of offset, DAC mismatch and comparator offset and noise, and tables the coverage of the trim range. Their
records, made on commits 60ed5e6 (PRBS) and bc564f1 (yield), are committed in doc/ and summarised in the
datasheet. The least eye with noise is 532 mV at ff_hot, and the calibration yield is 99.98% or better, the losses
being parts just over 20 mV at ss_hot and ss_cold.

## Calibration logic

sar_cal has three testbenches of its own, each a command testbench of signoff/kakrel.toml with rows at tt only.
The figures are from the CI run on commit 81ed88d.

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

Eleven planted faults are run by signoff in a copy of the project, and each must turn a passing item into a failing
one. Two circuit faults sit in the analog top level, the one schematic that every receiver testbench of kakrel.toml
still reads, and both move the model's fitted gains and poles. The third is in the loss-of-signal detector and is
aimed at the short los_levels testbench.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/postamp2_tails_on_vsink.patch | postamp2's tails biased from vsink instead of the bench-current diode | transimpedance row |
| tests/faults/rx_pair_bias_swapped.patch | vcg and vsink swapped on the rx_pair instance | saturation_margin row |
| tests/faults/sar_cal_first_decision_only.patch | each bit follows the first of its three decisions | logic testbench |
| tests/faults/sar_cal_trial_settle_short.patch | each trial code settles one cycle instead of two | logic testbench |
| tests/faults/postamp1_gate_on_wrong_bus.patch | a postamp1 half with its gate on the wrong bus, in the layout | LVS of postamp1 |
| tests/faults/postamp2_gate_on_wrong_bus.patch | the same slip in postamp2 | LVS of postamp2 |
| tests/faults/trim_dac_bit5_unit_open.patch | one unit of bit 5 left off its bit line | LVS of trim_dac |
| tests/faults/bias_column_on_wrong_bus.patch | a column of xmp2 units wired as xmp1 (75 units against 25) | LVS of bias |
| tests/faults/comparator_gate_on_inn_level.patch | the gate stub of an xm1 half on the level of the inn track, which shorts the inputs | LVS of comparator |
| tests/faults/cal_if_enable_on_gate_net.patch | the enable inverter's output wired onto the clock gate's net | LVS of cal_if |
| tests/faults/los_hysteresis_mirror_one_to_one.patch | the detector's reference mirror typed 1:1 instead of 2:1 | los_assert row (8 of its 15 values under 0.4 uA, down to 0.29 uA) |

One more slip is kept as a listed case outside CI: tests/faults/los_hysteresis_unit_doubled.patch types the
hysteresis unit with the fixed pair's two units. The nominal hysteresis row does not catch it (4.2 to 5.5 dB at tt,
ff_hot and ss_cold, against 2 to 6 dB). The mismatch row does, with 6 of the 48 values at ff_hot above 6 dB (up to
7.19 dB, `signoff sim signoff/kakrel.toml los_levels --corner ff_hot --samples 16` on a patched copy of commit
79bcc86), but a fault entry on that row would rerun its 32 samples in every CI run.

## Running

The tools are ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME,
Magic, Netgen, KLayout, the sky130A PDK under $PDK_ROOT, `signoff`, GNU make, g++ and Python 3. From the project
root:

```
make chip         # install what the build needs, build the logic library and the layouts, then the chip testbench at tt
make check        # install what the tests need, pytest, then signoff run on every configuration in signoff/
make flow         # sar_cal through the stock OpenROAD flow, into build/flow
make crossings    # the shortest testbenches at the crossings, written to doc/crossings.md
make records      # overload, supply ripple during data and bench shunt spread, written to doc/records.md
make model-prbs   # long PRBS records through the model, written to doc/
make model-yield  # calibration yield of the model and the coverage of the trim range, written to doc/
make plots        # datasheet plots from the last sign-off run, and the layout pictures
make datasheet    # result tables of the datasheet from the last sign-off run
```

On a fresh machine `make chip` and `make check` each install the Python packages of requirements.txt and the
Debian tools that the flow and the planted faults call (patch, time, python3-yaml) before anything else, so these
two commands are all the set-up there is.

`.ci/run` installs what it needs and runs `make check`. Its run on commit fd7bb6d, on a clean clone with ../shared
beside it and an empty HOME, took 8 min 8 s on 8 cores and 2336.2 s of CPU (2245.9 s user, 90.4 s system), measured
with /usr/bin/time around the whole of .ci/run. The run on commit da738d5 ran the same testbenches with the same
results in 5 min 0 s and 1518.9 s of CPU, on an earlier day, and the cause of the difference was not traced. The
run on commit 81ed88d, before the limiting amplifier, took 3 min 53 s and 1033 s. On a 2-core machine the same work
needs about half its CPU time in wall time, near 20 minutes.

The limiting amplifier's testbenches were held to 30% of the spec check's CPU time. Both runs below are
`/usr/bin/time -v taskset -c 0,1 signoff run ...` on the tree of commit c4c2db4, one after the other on this machine
with nothing else running, on two cores as a small CI machine has them: signoff/kakrel.toml as it is, and a copy
without the six new testbenches, their rows and their fault. The chip testbench carries the limiting amplifier in
both. The tree before the amplifier (commit a8091ef, built on its own) ran in the same sitting.

| Configuration | CPU, user + system | Wall on 2 cores | Verdict |
|---|---|---|---|
| before the amplifier, commit a8091ef | 863.1 s (832.6 + 30.4) | 7 min 22 s | PASS |
| signoff/kakrel.toml without the new testbenches | 996.6 s (967.4 + 29.2) | 8 min 28 s | PASS |
| signoff/kakrel.toml | 1258.8 s (1220.1 + 38.6) | 10 min 51 s | OPEN (la_offset) |

The new testbenches add 26.3% (1258.8 against 996.6 s). The amplifier in the chip testbench adds another 133 s, so
the whole spec check takes 1.46 times what it took before. The share of each testbench is the wall time of its runs
summed from the times of their run folders, in the run of signoff/kakrel.toml above:

| Testbench | Runs | Seconds | Share of the summed runs |
|---|---|---|---|
| offset | 64 | 444 | 40.1% |
| chip | 5 | 228 | 20.6% |
| comparator | 21 | 176 | 15.9% |
| los_time | 5 | 67 | 6.1% |
| sensitivity | 5 | 52 | 4.7% |
| los_levels | 37 | 39 | 3.5% |
| los_chatter | 5 | 33 | 3.0% |
| la_ac | 5 | 21 | 1.9% |
| la_offset | 16 | 12 | 1.1% |
| ac, noise, supply | 15 | 22 | 2.0% |

The chip testbench's runs went from 74 to 228 s, because the amplifier and detector add about 150 MOSFETs, as many as
the receiver, and their edges shorten the steps during the data. The los_levels testbench finds its levels in one
quasi-static transient instead of bisecting on operating points, the los_time testbench ends its weak light 900 ns
after it starts, and the sensitivity and los_time testbenches take steps of up to 1 and 5 ns.

Earlier, the spec check's CPU time was cut by 3.5 times, from 2971.5 s on commit c146720 to 854.6 s on commit
60ed5e6 (8 cores), by starting the offset testbench from the operating point at a 1 ns step and by merging the
extracted fingers back into one device each. The longest single simulation is now the chip testbench, about 45 s of
one core at each corner.

## Ports

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.80 V nominal, 1.71 to 1.89 V, -40 to 105 C |
| pd | analog in | photodiode cathode side, sits near 0.42 V and expects the 10 kOhm shunt; light pulls current out of the pin |
| ibias | analog in | 20 uA bench current into an NMOS diode |
| clk | in | 50 MHz clock |
| rst_n | in | active low; its release starts the calibration |
| outp, outn | analog out | differential output, 100 fF per side; light drives outp above outn |
| trim[5:0] | out | calibrated DAC code |
| cal_done | out | high once the code is final, until the next reset |
| vdd_la | supply | limiting amplifier and detector, 1.71 to 1.89 V, returning to vss |
| dout_p, dout_n | out | CML data into 100 fF per side, dout_p high for a lit bit |
| data | out | CMOS data on vdd_la, high for a lit bit |
| los | out | high when the modulation is lost |
| squelch_en | in | with los high, holds dout_p below dout_n and data low |
| slice[3:0] | in | decision threshold in sign and magnitude, about 3 mV a step at the amplifier's input |
| los_th[1:0] | in | loss-of-signal threshold, 00 the default, about 3 dB higher each step |

The photodiode must be dark from before rst_n is released until cal_done rises, because the search takes any
current at pd for offset. Steady light of 20 uA during the search drives the code to 63 and leaves about 0.5 V of
error once the light goes off. The trim holds at the temperature and supply of the calibration. The code is held
until the next reset, and with it held, a later move across the temperature or supply range takes the offset past
20 mV. Calibrate again (rst_n low, then released with the photodiode dark) after such a move. rst_n must stay low
for at least 1 us after vdd and ibias are up, which is the time the bias filters and the replica low-pass need to
settle.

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
| cells/ | one SPICE subcircuit per block, plus the receiver's top level (kakrel_analog), the limiting amplifier's (kakrel_la), the logic bridges and the chip |
| rtl/ | sar_cal, its decision mux and its d_cosim wrapper |
| benches/ | ngspice testbenches and their post-processing scripts |
| layout/ | Magic scripts of the drawn cells, the finger merge of their extracted netlists, and the script that draws their pictures |
| crossings/ | the crossing corners and the script that runs them |
| records/ | the configuration and script of the records outside CI |
| model/ | the error and noise model, its testbench, its long records and the eye measurement |
| verif/ | the Verilator testbench and the Icarus reset test of sar_cal |
| flow/ | the OpenROAD flow configuration, constraints and report script of sar_cal |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases; test inputs written by the project are in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, design review, design notes, model note and records, records outside CI, crossings, plots |
