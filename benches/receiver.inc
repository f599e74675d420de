* Receiver with bench sources for the small-signal testbenches
.include $ROOT/cells/kakrel_analog.spice
.include $ROOT/benches/bench_sources.inc

xdut vdd 0 pd ibias clk cmp_en search t5 t4 t3 t2 t1 t0 cmp outp outn kakrel_analog
