set period 10.0

create_clock -name clk -period $period [get_ports clk]

# clkinv_2 in the clock block drives CLKD
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_2 [get_ports clk]

set converter_inputs [get_ports {fine[*] coarse[*] under over}]
set trim_outputs [get_ports {trim[*] cal}]
set system_outputs [get_ports {code[*] valid cal_done cal_fault}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [concat $converter_inputs [get_ports rst_n]]

# converter inputs, captured on the falling edge
# settled 3.037 ns before the falling edge at ss_cold and held 5.413 ns after it at ff_hot (converter bench, extracted core, CI run of 5a87692), so -max 5 - 3.03 and -min 5.41 - 5 from the rising edge, each rounded towards the harder case
set_input_delay -clock clk -max 1.97 $converter_inputs
set_input_delay -clock clk -min 0.41 $converter_inputs

# the reset is released at any time and reaches only the synchroniser, whose second stage absorbs a release
# that misses the first stage's recovery window; the bound keeps its wire within a period
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay $period -from [get_ports rst_n] -ignore_clock_latency
set_false_path -hold -from [get_ports rst_n]

# trim and cal
# they move on the falling edge and pass kit inverters to the trim capacitors, which are given 2 ns to settle before the next rising edge
set_output_delay -clock clk -max 2.0 $trim_outputs
set_output_delay -clock clk -min 0.0 $trim_outputs
set_load 0.01 $trim_outputs

# code, valid, cal_done and cal_fault
# an integrator's registers are given 2 ns of output delay from the rising edge and no hold demand
set_output_delay -clock clk -max 2.0 $system_outputs
set_output_delay -clock clk -min 0.0 $system_outputs
set_load 0.02 $system_outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
