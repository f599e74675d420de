# sar_cal timing at the 50 MHz bench clock

create_clock -name clk -period 20 [get_ports clk]

# The specification's 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The comparator's NAND latch is about the size of the kit's nand2_1. The
# outputs drive minimum inverters in cal_if (about 2 fF) plus their wires.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports cmp]
set_load 0.005 [all_outputs]

# Comparator decision
# The comparator evaluates while clk is low, from 10 ns, and resolves within
# 8 ns, so cmp settles 18 ns after the rising edge that launched it and is read
# on the next one. Its latch holds the old decision until the next evaluation,
# so cmp never moves before the falling edge.
set_input_delay -clock clk -max 18 [get_ports cmp]
set_input_delay -clock clk -min 10 [get_ports cmp]

# Asynchronous reset
# rst_n clears the two-flop synchroniser directly and may be released at any
# time, so it gets no recovery or removal check. A max delay of one period
# keeps its wire to both flops short.
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Trim code, search and cal_done
# A new trim code has two cycles and a half before the comparator next
# evaluates. We ask for these outputs 10 ns after the edge, which leaves the
# cal_if drivers and the DAC 40 ns to settle.
set_output_delay -clock clk -max 10 [get_ports {trim[*] search cal_done}]
set_output_delay -clock clk -min 0 [get_ports {trim[*] search cal_done}]

# Comparator clock enable
# The gate in cal_if opens on the falling edge (10 ns), so cmp_en must be
# settled by 5 ns. It must also not move before the rising edge reaches the
# gate, or it would cut the last evaluation short.
set_output_delay -clock clk -max 15 [get_ports cmp_en]
set_output_delay -clock clk -min 0 [get_ports cmp_en]
