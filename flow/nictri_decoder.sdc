# Decoder constraints

current_design nictri_decoder

# Clock
create_clock -name clk -period 10.0 [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Slice latch budget
set latch_close 0.55 ;# latest close of the slice latches after clk rises at the pin, held by the array's latch_close row
set latch_margin 0.1

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set outputs [get_ports {pos[*] neg[*] dmp[*] ovr}]
set_load 0.02 $outputs

# Code and reset inputs
set_input_delay -clock clk -max 3.0 [get_ports {code[*] rst_n}]
set_input_delay -clock clk -min 0.1 [get_ports {code[*] rst_n}]

# Slice controls
# The latches are open while clk is low, so the outputs must settle 1 ns before the falling edge.
set_output_delay -clock clk -max 6.0 $outputs
# The latches close on the rising edge, so an output may not move until they have closed.
set_output_delay -clock clk -min [expr {-($latch_close + $latch_margin)}] $outputs

# Reset assertion
# Asserting rst_n clears every output at once, whatever the clock, and nothing samples the outputs on that path.
# Its release is timed as recovery and removal at the synchroniser.
set_false_path -from [get_ports rst_n] -to $outputs
