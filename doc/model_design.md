# Error and noise model

The model describes the receiver chain by a few numbers that the transistors give at each corner: four real poles with their gains, the offset before trim, the current of every trim DAC bit, and the input-referred noise density. Records that would take hours of transient simulation run on it in seconds, such as PRBS records of more than 100,000 bits and the calibration yield over 100,000 draws. The model is linear and written in numpy and scipy (model/receiver.py, model/calibration.py).

## Signal path

Light current enters pd, where the bench shunt R_sh (10 kOhm) sits beside the input resistance R_in of the common-gate device, and the diode's C_pd (300 fF) beside the pin's own capacitance C_pin. The input node is one pole,

    p_in = 1 / (2 pi (R_sh || R_in) (C_pd + C_pin))

and every later stage is a gain and one pole: the front end from pd to vfs, postamp1 from vfs to o1p - o1n, and postamp2 from there to outp - outn. The transimpedance is

    Zt(f) = (R_sh || R_in) A_fe A_pa1 A_pa2 / ((1 + jf/p_in) (1 + jf/p_fe) (1 + jf/p_pa1) (1 + jf/p_pa2))

and its -3 dB bandwidth is solved numerically against its level at 1 MHz, as the ac testbench measures the chain. Because C_pd is kept apart from C_pin, the model can be asked about another diode.

The gains are the node ratios at 1 MHz, so their product is the chain's own 1 MHz transimpedance. The poles are fitted rather than read at the -3 dB point of each ratio. Every ratio falls faster within the chain's band than a pole at its own -3 dB point would, and four poles placed there give a chain 10 to 13% faster than the transistors (stage_3db_bw_mhz against chain_bw_mhz below). The fit uses |H(1 MHz)|^2 / |H(f)|^2 - 1 = (f^2 - (1 MHz)^2) / (p^2 + (1 MHz)^2), which holds exactly for one pole, by least squares from 1 to 400 MHz.

## Offset and trim

The dark differential output at trim code c is

    V = Zt_dc (I_os - (sum of I_k over the bits set in c) + I_ped + s I_half)

where I_k is the current of bit k, I_ped the pedestal on the replica side, I_half the half-step cell, and s is 1 while search is high. Light adds to I_os. We take I_os on the trimmed code, where the chain is linear, because the untrimmed output reaches 350 mV at ss_hot and the post-amplifier starts to limit. The search of sar_cal runs on this output in model/calibration.py: bits 5 to 0 from code 100000, each kept when at least two of three decisions find V plus the comparator's offset and noise positive.

## Noise

The input-referred density comes from .noise between 10 kHz and 10 GHz, and the output density is that density times |Zt(f)|. The comparator sees the whole output bandwidth, so its decision noise is the chain's output noise integrated over the same range. ngspice has no transient noise, so this is an estimate from .noise, and the comparator's own noise is not in it.

## Parameter file

The model testbench writes one JSON file per corner and sample, model_parameters.json in its run folder. A missing or garbled file raises ParameterError with the file and the key at fault.

| Key | Unit | Taken from |
|---|---|---|
| shunt_resistance_ohm, diode_capacitance_f | Ohm, F | the bench's rpd and cpd |
| input_resistance_ohm | Ohm | v(pd) per ampere at 1 MHz, less the shunt |
| pin_capacitance_f | F | the fitted input pole, less C_pd |
| front_end, postamp1, postamp2 | gain, Hz | node ratios of the .ac |
| dc_transimpedance_ohm | Ohm | two operating points, 1 uA of light apart, on the trimmed code |
| offset_current_a | A | output on the trimmed code |
| bit_currents_a, pedestal_current_a, half_step_current_a | A | drain currents of the steering switches, found in the netlist by their gate and the input they feed, every bit and the half-step cell on |
| noise_frequency_hz, noise_density_a_per_rthz | Hz, A/sqrt(Hz) | .noise, 20 points a decade |
| output_noise_v | V rms | onoise_total of the same .noise |
| chain_bandwidth_hz | Hz | -3 dB point of v(outp) - v(outn) |

## Model testbench

The model testbench is one command bench (`python3 model/bench.py`) over every block that cells/kakrel_analog.spice instantiates. It writes its own deck from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and benches/receiver.inc, runs the trim search of benches/trim_search.inc, then the .ac of the chain with its stage nodes, the .noise and the DAC operating points in one ngspice run, fits the parameters and compares the bandwidths. The model_bandwidth row holds bw_error_pct to the specification's 10% at every corner. A corner takes about 10 s of one core with every cell extracted.

| Figure | Meaning |
|---|---|
| bw_error_pct | difference between model_bw_mhz and chain_bw_mhz, in percent of the chain's |
| model_bw_mhz, chain_bw_mhz | -3 dB bandwidth of the model and of the transistors, from the same .ac |
| pole_in_mhz, pole_fe_mhz, pole_pa1_mhz, pole_pa2_mhz | the model's four poles |
| stage_3db_bw_mhz | bandwidth of four poles at the -3 dB points of the node ratios |
| zt_kohm, pin_capacitance_ff | chain transimpedance at 1 MHz, fitted pin capacitance |
| offset_before_ua | offset before trim, input-referred |
| offset_before_mv, model_offset_before_mv | output at code 100000 during the search, transistors and model |
| trim_code, model_trim_code | final code of the operating-point search and of the model's search |
| dac_unit_na, dac_worst_step_error_lsb | mean unit current, largest bit error against its binary share |
| out_noise_mv, model_out_noise_mv | output noise, 10 kHz to 10 GHz, from .noise and through the model |

The figures below come from the corner runs of `make model-yield` on commit 51ce63f (`signoff sim signoff/kakrel.toml model --corner CORNER --out build/model/CORNER`), on the drawn rx_pair and postamp1 with the other blocks as schematics. The runs of `make model-prbs` on commit 593c4db gave the same figures.

| Corner | bw_error_pct | model_bw_mhz | chain_bw_mhz | stage_3db_bw_mhz | Poles in, fe, pa1, pa2 (MHz) | pin_capacitance_ff | offset_before_ua | trim_code, model_trim_code |
|---|---|---|---|---|---|---|---|---|
| tt | 2.39 | 256.2 | 250.2 | 279.2 | 497, 819, 542, 609 | 209 | -0.004 | 31, 31 |
| ss_hot | 4.02 | 222.7 | 214.1 | 238.4 | 458, 674, 478, 500 | 199 | +7.29 | 50, 50 |
| ss_cold | 3.55 | 239.0 | 230.8 | 260.3 | 502, 743, 493, 539 | 254 | +3.90 | 42, 42 |
| ff_hot | 1.44 | 271.0 | 267.2 | 293.8 | 471, 922, 609, 690 | 173 | -4.32 | 20, 21 |
| ff_cold | 0.28 | 310.2 | 309.3 | 349.8 | 651, 930, 619, 746 | 229 | -7.34 | 13, 13 |

In the CI run on commit 60ed5e6, with every cell extracted, the model is 0.9 to 5.1% fast at every corner, its output noise reads 3 to 5% below that of .noise, and its search ends on the transistors' code at every corner.

## Records

Two make targets, outside CI, run the model testbench at the five corners (two runs at a time, one core each) into build/model and write their records to doc/ with the command on the first line. A corner whose run fails is listed in the record, and the target exits non-zero.

| Target | Runs | Record | Time with 2 cores |
|---|---|---|---|
| make model-prbs | model testbench at five corners; PRBS7 and PRBS15 of at least 100,000 bits each | PRBS records through the model, with eye pictures | 44 s on commit 60ed5e6 (two runs at a time on an 8-core machine) |
| make model-yield | the same, plus 16 mismatch samples of the model and of the comparator testbench at tt; 100,000 draws per corner and the coverage of the trim range | Calibration yield of the model, with a calibration trajectory | not timed since the whole chain was drawn |

tests/test_model.py checks each equation against a known answer and the parameter file's errors, without ngspice.
