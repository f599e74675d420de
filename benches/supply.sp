Kakrel supply: rejection of supply ripple and current of each block after the trim search
.include $ROOT/cells/kakrel_analog.spice
.include $ROOT/benches/supply_top.inc
.include $ROOT/benches/bench_sources.inc

* one ammeter from vdd to each block
vibias vdd vdd_bias 0
virx vdd vdd_rx 0
vidac vdd vdd_dac 0
vipa1 vdd vdd_pa1 0
vipa2 vdd vdd_pa2 0
vicmp vdd vdd_cmp 0
viif vdd vdd_if 0

* The operating point leaves the comparator's NAND latch midway (about 30 uA of
* crowbar current), so the currents come from a short transient that starts it set.
.ic v(cmp)=0 v(xdut.cmpb)={vdd}

xdut vdd_bias vdd_rx vdd_dac vdd_pa1 vdd_pa2 vdd_cmp vdd_if 0 pd ibias clk cmp_en search t5 t4 t3 t2 t1 t0 cmp outp outn ila kakrel_analog_supplies
cloadp outp 0 100f
cloadn outn 0 100f

.include $ROOT/benches/trim_search.inc

.control

* current of each block on the final code, dark
tran 0.1n 40n
meas tran i_bias find i(vibias) at=40n
meas tran i_rx find i(virx) at=40n
meas tran i_dac find i(vidac) at=40n
meas tran i_pa1 find i(vipa1) at=40n
meas tran i_pa2 find i(vipa2) at=40n
meas tran i_cmp find i(vicmp) at=40n
meas tran i_if find i(viif) at=40n
meas tran i_supply find i(vdd) at=40n
let i_bias_ua = 1e6 * i_bias
let i_rx_ua = 1e6 * i_rx
let i_dac_ua = 1e6 * i_dac
let i_pa1_ua = 1e6 * i_pa1
let i_pa2_ua = 1e6 * i_pa2
let i_cmp_ua = 1e6 * i_cmp
let i_if_ua = 1e6 * i_if
let i_total_ua = -1e6 * i_supply
print i_bias_ua i_rx_ua i_dac_ua i_pa1_ua i_pa2_ua i_cmp_ua i_if_ua i_total_ua

* 10 mV of ripple on vdd, no light signal
alter iph acmag = 0
alter vdd acmag = 0.01
ac dec 10 1e6 1e8
let ripple = mag(v(outp) - v(outn))
meas ac ripple_1mhz find ripple at=1e6
meas ac ripple_10mhz find ripple at=1e7
meas ac ripple_100mhz find ripple at=1e8
let ripple_1mhz_mv = 1000 * ripple_1mhz
let ripple_10mhz_mv = 1000 * ripple_10mhz
let ripple_100mhz_mv = 1000 * ripple_100mhz
let ripple_worst_mv = max(max(ripple_1mhz_mv, ripple_10mhz_mv), ripple_100mhz_mv)
print ripple_1mhz_mv ripple_10mhz_mv ripple_100mhz_mv ripple_worst_mv
.endc
.end
