* Receiver and limiting amplifier with bench sources, for the chain testbenches
.include $ROOT/cells/kakrel_analog.spice
.include $ROOT/cells/kakrel_la.spice
.include $ROOT/benches/bench_sources.inc

.param slice3 = 0
.param slice2 = 0
.param slice1 = 0
.param slice0 = 0
.param squelch = 0

xdut vdd 0 pd ibias clk cmp_en search t5 t4 t3 t2 t1 t0 cmp outp outn ila kakrel_analog

* ammeters between the receiver's outputs and the amplifier's coupling
vsensep outp la_inp 0
vsensen outn la_inn 0

* own supply, calibration done, default threshold codes
vddla vdd_la 0 {vdd}
vdone donesrc 0 {vdd}
rdone donesrc cal_done 1k
vsquelch squelchsrc 0 {vdd * squelch}
rsquelch squelchsrc squelch_en 1k
vslice3 slice3src 0 {vdd * slice3}
rslice3 slice3src slice3 1k
vslice2 slice2src 0 {vdd * slice2}
rslice2 slice2src slice2 1k
vslice1 slice1src 0 {vdd * slice1}
rslice1 slice1src slice1 1k
vslice0 slice0src 0 {vdd * slice0}
rslice0 slice0src slice0 1k
rth1 los_th1 0 1k
rth0 los_th0 0 1k

xla vdd_la 0 la_inp la_inn cal_done ila slice3 slice2 slice1 slice0 los_th1 los_th0 squelch_en
+ dout_p dout_n data los kakrel_la

* 100 fF per CML output, and a gate on data
cdoutp dout_p 0 100f
cdoutn dout_n 0 100f
cdata data 0 20f
