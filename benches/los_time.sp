Kakrel los_time: loss-of-signal assert and deassert times and squelch, after the trim search
.include $ROOT/benches/la_chain.inc
.include $ROOT/benches/light_pattern.inc

.param squelch = 1
.param full_start = 4n
.param dark_at = {full_start+600n}
.param weak_at = {dark_at+3.5u}

* 0 to 20 uA PRBS7 from the operating point at its mean (10 uA), so the coupling
* starts charged as after a long run of data, then dark, then 900 ns of 0 to 2 uA.
* A deassert later than that fails the testbench, well inside the row's 5 us.
xfull full light_pattern prbs_start={full_start}
rfull full 0 1
xweak weak light_pattern prbs_start={weak_at}
rweak weak 0 1
imean pd 0 dc 0
bsignal pd 0 I = -v(full) * (time < {dark_at}) - 10u * (time >= {full_start})
+ - 0.1 * v(weak) * (time < {weak_at+900n})

.csparam dark_at={dark_at}
.csparam weak_at={weak_at}
.csparam stop_at={weak_at+1000n}

.include $ROOT/benches/trim_search.inc

.control
alter imean dc = 10u
save v(los) v(data) v(dout_p) v(dout_n)
* Steps of up to 5 ns; the edges of the light set their own breakpoints.
tran 0.5n $&stop_at 0 5n

let dout = v(dout_p) - v(dout_n)
set wr_singlescale
set wr_vecnames
wrdata los_time.dat v(los) v(data) dout
print dark_at weak_at > los_time_events.txt
.endc
.end
