* sar_cal loop with an ideal receiver and a latched comparator

* The testbench places kakrel_logic.spice beside this deck with $ROOT resolved,
* and it rewrites the .param lines below for each case.
.param vdd=1.8
.param offset_code=31.4
.param glitch_volts=-1
.param glitch_first=0
.param glitch_second=0

.param period=20n
.param clock_delay=10n
.param release=113n
.param second_reset=1692n
.param first_edge={clock_delay + ceil((release - clock_delay) / period) * period}
.param volts_per_code=15.2m

.include kakrel_logic.spice

vsupply vdd 0 {vdd}
vclock clk 0 pulse(0 {vdd} {clock_delay} 100p 100p {period/2 - 100p} {period})
vreset rst_n 0 pwl(0 0 {release} 0 {release + 100p} {vdd} {second_reset} {vdd} {second_reset + 100p} 0)

xlogic vdd 0 clk rst_n cmp search cmp_en cal_done t5 t4 t3 t2 t1 t0 kakrel_logic

* receiver, with the half-step cell on during the search
bcode code 0 v = (32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0) - 0.5*v(search)) / {vdd}
bout out 0 v = {volts_per_code} * ({offset_code} - v(code)) + v(glitch)

* disturbance on the decision read at a given edge after release
* Each pulse covers the low clock phase before that edge, and edge 1 is the
* first rising edge after release. Edge 0 means no pulse.
.param glitch_first_time={glitch_first > 0 ? first_edge + (glitch_first - 1) * period - 11n : 1}
.param glitch_second_time={glitch_second > 0 ? first_edge + (glitch_second - 1) * period - 11n : 1}
vglitch1 glitch middle pulse(0 {glitch_volts} {glitch_first_time} 100p 100p 12n 1)
vglitch2 middle 0 pulse(0 {glitch_volts} {glitch_second_time} 100p 100p 12n 1)

* comparator, tracking while clk is low and cmp_en is high
bevaluate evaluate 0 v = (v(cmp_en) > {vdd/2} && v(clk) < {vdd/2}) ? {vdd} : 0
bdecide decision 0 v = v(out) > 0 ? {vdd} : 0
strack decision held evaluate 0 track
.model track sw vt={vdd/2} ron=100 roff=1e12
chold held 0 10f
bcmp cmp 0 v = v(held) > {vdd/2} ? {vdd} : 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 1720n 0 0.5n
wrdata sar_ideal_loop.txt v(clk) v(rst_n) v(search) v(cmp_en) v(cal_done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
eprvcd xlogic.logic_clk xlogic.logic_rst_n xlogic.logic_cmp xlogic.logic_search xlogic.logic_cmp_en xlogic.logic_cal_done xlogic.logic_t5 xlogic.logic_t4 xlogic.logic_t3 xlogic.logic_t2 xlogic.logic_t1 xlogic.logic_t0 > sar_ideal_loop.vcd
.endc

.end
