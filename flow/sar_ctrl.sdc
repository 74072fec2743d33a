# sar_ctrl constraints
current_design sar_ctrl

# Clock
# CLK reaches the macro through the top level's two kit buffers, so the pin sees a buf_1.
create_clock -name clk -period 1000 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs
# CMP comes from the latch's output gates and PD from the customer's logic, both about as strong
# as a buf_1.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp pd}]

# Time the comparator
# CMP changes only while LATCH is high: the latch needs at least 10 ns to decide and at most 100 ns
# (row latch_decision) after the falling edge that raises LATCH.
set_input_delay -clock clk -clock_fall -min 10 [get_ports cmp]
set_input_delay -clock clk -clock_fall -max 100 [get_ports cmp]

# Release PD asynchronously
# PD sets both synchroniser stages at once, and its release is taken by the second stage, so its
# timing against CLK does not matter beyond one period.
set_input_delay -clock clk 0 [get_ports pd]
set_max_delay 1000 -from [get_ports pd] -ignore_clock_latency
set_false_path -hold -from [get_ports pd]

# Load the outputs to the analog blocks
# Each bit drives two NAND2 gates in cdac, SMP_T and SMP_B the switch drivers of cdac and the
# preamplifier's level shifter, LATCH the latch's clock inverter (6 um of gate), each across the macro.
set_load 0.02 [get_ports {bp[*] bn[*]}]
set_load 0.05 [get_ports {smp_t smp_b latch}]

# Budget the outputs to the analog blocks
# A trial settles in 450 ns at slow before the decision on the next falling edge, so every output
# to cdac and the latch must arrive within 50 ns of the edge that moves it.
set_output_delay -clock clk -max 950 [get_ports {bp[*] bn[*] smp_t}]
set_output_delay -clock clk -min 0 [get_ports {bp[*] bn[*] smp_t}]
set_output_delay -clock clk -clock_fall -max 950 [get_ports {smp_b latch}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {smp_b latch}]

# Leave LATCH's fall to the gate
# LATCH falls at the rising edge only to reset the latch, and latch_en meets CLK in the gate ahead of
# LATCH, where the flow script prints its margin (FR-11).
set_false_path -rise_from [get_clocks clk] -to [get_ports latch]

# Budget the outputs to the customer's logic
# DOUT and DRDY are taken by registers on the next rising edge and get half of the period.
set_load 0.05 [get_ports {dout[*] drdy}]
set_output_delay -clock clk -max 500 [get_ports {dout[*] drdy}]
set_output_delay -clock clk -min 0 [get_ports {dout[*] drdy}]
