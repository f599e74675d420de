* kakrel_chip: receiver, calibration logic and limiting amplifier
.subckt kakrel_chip vdd vss vdd_la pd ibias clk rst_n outp outn t5 t4 t3 t2 t1 t0 cal_done
+ squelch_en slice3 slice2 slice1 slice0 los_th1 los_th0 dout_p dout_n data los

xanalog vdd vss pd ibias clk cmp_en search t5 t4 t3 t2 t1 t0 cmp outp outn ila kakrel_analog
xlogic vdd vss clk rst_n cmp search cmp_en cal_done t5 t4 t3 t2 t1 t0 kakrel_logic
xla vdd_la vss outp outn cal_done ila slice3 slice2 slice1 slice0 los_th1 los_th0 squelch_en
+ dout_p dout_n data los kakrel_la
.ends
