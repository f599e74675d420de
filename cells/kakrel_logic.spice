* kakrel_logic: sar_cal in d_cosim with its XSPICE bridges

.subckt kakrel_logic vdd vss clk rst_n cmp search cmp_en cal_done t5 t4 t3 t2 t1 t0

* inputs
ain [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss)] [logic_clk logic_rst_n logic_cmp] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* sar_cal
* The input and output vectors of the wrapper are listed from their top bit down.
acore [logic_cmp logic_rst_n logic_clk]
+ [logic_search logic_cmp_en logic_cal_done logic_t5 logic_t4 logic_t3 logic_t2 logic_t1 logic_t0]
+ sar_cal_model
.model sar_cal_model d_cosim simulation="$ROOT/build/logic/sar_cal.so"

* outputs
* dac_bridge takes no supply node, so the high level is the corner's vdd parameter.
aout [logic_search logic_cmp_en logic_cal_done logic_t5 logic_t4 logic_t3 logic_t2 logic_t1 logic_t0]
+ [%vd(search vss) %vd(cmp_en vss) %vd(cal_done vss) %vd(t5 vss) %vd(t4 vss) %vd(t3 vss) %vd(t2 vss) %vd(t1 vss) %vd(t0 vss)]
+ logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends
