Kakrel noise: input-referred noise after the trim search
.include $ROOT/benches/receiver.inc

.control
let zt_mid = 0
.endc

.include $ROOT/benches/trim_search.inc

.control
ac lin 1 1e6 1e6
let zt_mid = mag(v(outp) - v(outn))

* 10 kHz to 100 MHz
noise v(outp, outn) iph dec 50 1e4 100e6 1
let in_rms_na = 1e9 * inoise_total
let in_rms_zt_na = 1e9 * onoise_total / zt_mid
print in_rms_na in_rms_zt_na
print all > noise_contributions.txt
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat inoise_spectrum onoise_spectrum
.endc
.end
