current_design sbgr_trim

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [get_ports {rst_n load trim_in[*]}]
set outputs [get_ports {t3 t2 t1 t0}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# load, trim_in and the released reset come from registers on clk
set_input_delay -clock clk -max 8.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs

# the trim pins run to the switch gates in sbgr_out, a short route with no logic
set_output_delay -clock clk -max 4.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
