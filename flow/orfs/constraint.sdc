# ------------------------------------------------------------------------------------------
# constraint.sdc: timing constraints of the umafold encoder, 200 MHz
# ------------------------------------------------------------------------------------------
# Read by the ORFS flow and again by the sign-off timing (encoder_sta.tcl). Times in ns.

# ---- Clock ---------------------------------------------------------------------------------
# CLK comes from the macro's clock buffer, which also clocks the comparators: 200 MHz.
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.05 [get_ports clk]

# 5 % on-chip variation on every delay, early paths faster and late paths slower.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Inputs: fine[15:0] and coarse[2:0] ----------------------------------------------------
# They come from the comparators' output latches, which the comparators set after their clock
# edge and hold until their next decision; the comparators' clock comes 60 to 114 ps after the
# CLK pin that clocks this block. They settle within 1.2 ns of CLK (the extracted coarse cell
# decides in 1.057 ns at slow, 100 C) and move no earlier than 0.25 ns after it (the coarse
# comparator's Q falls 0.236 ns after its own clock at fast for 2 mV in the comparator bench). The
# encoder captures them on the next CLK rising edge, so hold is checked against the edge that
# launched them.
set data_in [get_ports {fine[*] coarse[*]}]
set_input_delay -clock clk -max 1.2 $data_in
set_input_delay -clock clk -min 0.25 $data_in
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y $data_in
# rst_n is asynchronous: its assertion needs no timing. Its release is taken to come from a
# register on CLK rising outside the macro, 0.2-1.0 ns after the edge (an assumption;
# recovery and removal are checked against it).
set_input_delay -clock clk -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.2 [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]

# ---- Output: dout[5:0] ---------------------------------------------------------------------
# dout feeds a register outside the macro on the next CLK rising edge. Budget 1 ns for the
# wire to it and its setup; its hold is taken as 0, and its pin and wire load as 10 fF.
set_output_delay -clock clk -max 1.0 [get_ports {dout[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*]}]
set_load 0.010 [get_ports {dout[*]}]
