# sar_logic at 64 MHz
set clk_period 15.625
set half [expr {$clk_period / 2}]

create_clock -name clk -period $clk_period [get_ports clk]

# No clock uncertainty. The DAC budget below counts from the edge that launches the lines,
# so jitter does not enter it, and every path between registers has several ns of slack.

# Derates of sign-off, applied in every step of the flow
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decision. The latch fires at the falling edge, so dec cannot move before
# half a period. The comparator takes the first half of the low phase (three times its
# slowest decision time, 1.22 ns at ss_cold) and the logic keeps the second, 3.9 ns.
set_input_delay -clock clk -max [expr {$half + $half / 2}] [get_ports dec]
set_input_delay -clock clk -min $half [get_ports dec]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports dec]

# Reset and test mode come from logic of the same clock outside the converter, which
# gets half the period
set_input_delay -clock clk -max $half [get_ports {rst_n test_mode}]
set_input_delay -clock clk -min 0 [get_ports {rst_n test_mode}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n test_mode}]

# DAC lines and phases must be at the drivers within 1.5 ns of the rising edge. With the
# RTL logic, trial_timing at ss_cold and a 45% high phase found the preamplifier right 3.0 ns
# before the latch fires (runs/crossings/results.txt), and the logic may take half of that.
set analog_outputs [get_ports {sample track comp_en fine_en share coarse_p* coarse_n* fine_p* fine_n*}]
set_output_delay -clock clk -max [expr {$clk_period - 1.5}] $analog_outputs
set_output_delay -clock clk -min 0 $analog_outputs

# A DAC line drives one driver's input stage and about 100 um of wire, and share the one
# input of term_switch as a DAC line does. The phase lines reach both switches, both drivers
# and the comparator.
set_load 0.02 [get_ports {coarse_p* coarse_n* fine_p* fine_n* share}]
set_load 0.05 [get_ports {sample track comp_en fine_en}]

# Code, valid and the test stream are taken by logic of the same clock outside, which
# gets half the period
set digital_outputs [get_ports {code* valid test_bit test_phase}]
set_output_delay -clock clk -max $half $digital_outputs
set_output_delay -clock clk -min 0 $digital_outputs
set_load 0.01 $digital_outputs
