# sar_cal: timing constraints of the OpenROAD flow (architecture "Calibration timing"). Units: ns, pF.
current_design sar_cal

# CLK is the bench's 10 MHz.
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]

# Every input is driven by a small buffer; every output drives an analog switch's gate and its wire
# to the analog block (idac6's bit and HALF switches, the comparator's clock gate), 20 fF.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# en is asynchronous: it clears the synchroniser (two flops and their latch copy) and gates the outputs
# by its level, and is synchronised inside before any search register reads it. No clock edge can
# time it, so its paths are false; the delay below only gives the tools an arrival to start from.
set_input_delay 0 -clock clk [get_ports en]
set_false_path -from [get_ports en]

# cmp comes from the comparator, which evaluates on the falling edge of CLK (50 ns before the rising
# edge that samples it) and holds its result until the next falling edge. Budget: it settles within
# 20 ns of the falling edge (the StrongARM and its SR latch take a few ns), which leaves the logic
# 30 ns; it never changes before the falling edge.
set_input_delay -max 20 -clock clk -clock_fall [get_ports cmp]
set_input_delay -min 0 -clock clk -clock_fall [get_ports cmp]

# The outputs drive analog switches: code and half set the DAC, which must settle before the
# comparator evaluates on the falling edge (50 ns), and cmp_en gates the comparator's clock, which
# must be steady before CLK falls. Budget: every output settles within 10 ns of the rising edge
# (40 ns left to the analog); the switches need no hold time.
set_output_delay -max [expr {$clk_period - 10}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# 5 % on-chip variation on top of each corner's Liberty.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
