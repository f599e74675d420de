* kakrel_chip: analog top level and calibration logic
.subckt kakrel_chip vdd vss pd ibias clk rst_n outp outn t5 t4 t3 t2 t1 t0 cal_done

xanalog vdd vss pd ibias clk cmp_en search t5 t4 t3 t2 t1 t0 cmp outp outn kakrel_analog
xlogic vdd vss clk rst_n cmp search cmp_en cal_done t5 t4 t3 t2 t1 t0 kakrel_logic
.ends
