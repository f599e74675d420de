Kakrel offset: reset and calibration from the operating point
.param release = 0.3u
.param period = 20n

* The supply and bench current are up from the operating point, where reset holds
* the logic. Its first output, 1 ns in, sets the reset code, and the bias filters
* have settled well before the settle wait ends.
vdd vdd 0 {vdd}
ib 0 ibsrc 20u

.include $ROOT/benches/calibration.inc

* receiver and calibration logic; the limiting amplifier takes no part in the offset
xanalog vdd 0 pd ibias clk cmp_en search t5 t4 t3 t2 t1 t0 cmp outp outn ila kakrel_analog
xlogic vdd 0 clk rst_n cmp search cmp_en cal_done t5 t4 t3 t2 t1 t0 kakrel_logic

* code 100000 at the end of the settle wait, and after the replica low-pass has settled on the final code
.csparam before_at={release+34*period}
.csparam after_at={release+90*period}
.csparam half_supply={vdd/2}
.csparam stop_at={release+92*period}

.control
set num_threads=1
save v(outp) v(outn) v(cal_done) v(search) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 1n $&stop_at
let vdiff = v(outp) - v(outn)
meas tran before_v find vdiff at=$&before_at
meas tran after_v find vdiff at=$&after_at
meas tran search_off when v(search)=$&half_supply fall=1
meas tran done_at when v(cal_done)=$&half_supply rise=1

* The replica low-pass needs about 500 ns to settle once the half-step cell is off.
if search_off > after_at - 500n
  echo "Error: the search ended too late for the offset reading"
  quit 1
end
if done_at > after_at
  echo "Error: cal_done rose after the offset reading"
  quit 1
end

let trim_code = 0
foreach bit 5 4 3 2 1 0
  meas tran level_$bit find v(t$bit) at=$&after_at
  let trim_code = trim_code + 2^$bit * (level_$bit gt half_supply)
end
let code_margin = min(trim_code, 63 - trim_code)
let offset_before_mv = 1000 * abs(before_v)
let offset_after_mv = 1000 * abs(after_v)
print offset_before_mv offset_after_mv trim_code code_margin
.endc
.end
