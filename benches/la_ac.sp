Kakrel la_ac: limiting amplifier gain, bandwidth, coupling corner and load after the trim search
.include $ROOT/benches/la_chain.inc

.include $ROOT/benches/trim_search.inc

.control
ac dec 20 1e4 1e10

* amplifier alone, from the receiver's outputs to the third stage
let la_in = v(outp) - v(outn)
let la_out = v(xla.o3p) - v(xla.o3n)
let la_ratio = mag(la_out / la_in)
meas ac la_mid find la_ratio at=10e6
let la_corner = la_mid / sqrt(2)
meas ac la_high_hz when la_ratio = la_corner fall=1
meas ac la_low_hz when la_ratio = la_corner rise=1

* whole chain, from the photocurrent
let chain = mag(la_out)
meas ac chain_mid find chain at=10e6
let chain_corner = chain_mid / sqrt(2)
meas ac chain_high_hz when chain = chain_corner fall=1

* capacitance that each receiver output drives, the most from 100 MHz to 1 GHz, where
* the receiver's output pole sits. Lower down the coupling capacitor shows through
* (about 108 fF at 1 MHz and its full 1 pF below the high-pass corner), and its
* reactance is then far above the receiver's output resistance.
let load_p = imag(i(vsensep) / v(outp)) / (2 * pi * frequency)
let load_n = imag(i(vsensen) / v(outn)) / (2 * pi * frequency)
meas ac load_p_f max load_p from=100e6 to=1e9
meas ac load_n_f max load_n from=100e6 to=1e9
meas ac load_p_10m find load_p at=10e6
meas ac load_n_10m find load_n at=10e6

let la_gain_db = 20 * log10(la_mid)
let la_bw_mhz = la_high_hz / 1e6
let la_highpass_khz = la_low_hz / 1e3
let chain_bw_mhz = chain_high_hz / 1e6
let chain_zt_kohm = chain_mid / 1000
let la_load_ff = 1e15 * max(load_p_f, load_n_f)
let la_load_10mhz_ff = 1e15 * max(load_p_10m, load_n_10m)
print la_gain_db la_bw_mhz la_highpass_khz chain_bw_mhz chain_zt_kohm la_load_ff la_load_10mhz_ff
let trim_code = code
print trim_code

set wr_singlescale
set wr_vecnames
wrdata la_transfer.dat la_ratio chain
.endc
.end
