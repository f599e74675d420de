Kakrel offset: power-up, reset and calibration
.include $ROOT/benches/powerup.inc

* code 100000 at the end of the settle wait, and 100 ns after cal_done
.csparam before_at={release+34*period}
.csparam after_at={release+72*period}
.csparam half_supply={vdd/2}

.control
set num_threads=1
save v(outp) v(outn) v(cal_done)
tran 0.1n 2.7u
let vdiff = v(outp) - v(outn)
meas tran before_v find vdiff at=$&before_at
meas tran after_v find vdiff at=$&after_at
meas tran done_at when v(cal_done)=$&half_supply rise=1
if done_at > after_at - 100n
  echo "cal_done came too late for the offset reading"
  quit 1
end
let offset_before_mv = 1000 * abs(before_v)
let offset_after_mv = 1000 * abs(after_v)
print offset_before_mv offset_after_mv
.endc
.end
