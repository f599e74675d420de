* Receiver with bench sources for the small-signal testbenches
.include $ROOT/cells/kakrel_analog.spice
.include $ROOT/benches/bench_sources.inc

* The limiting amplifier's bias sink (ila) is left open and idles, because the
* amplifier is not part of these testbenches.
xdut vdd 0 pd ibias clk cmp_en search t5 t4 t3 t2 t1 t0 cmp outp outn ila kakrel_analog

cloadp outp 0 100f
cloadn outn 0 100f
