set clk_period 15.625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BUS PORT
set bus_inputs [get_ports {address[*] write_data[*] write_enable read_enable}]
set bus_outputs [get_ports {read_data[*] irq}]
set_driving_cell -lib_cell sg13g2_buf_1 $bus_inputs
set_input_delay -max 5.0 -clock clk $bus_inputs
set_input_delay -min 1.0 -clock clk $bus_inputs
set_output_delay -max 5.0 -clock clk $bus_outputs
set_output_delay -min 0.0 -clock clk $bus_outputs
set_load 0.02 $bus_outputs

# ANALOG SIDE
# The phases, DAC and trim bits drive the level shifters, 20 fF with their wire. They must
# settle within 5.4 ns of the clock edge, so that their skew plus that of the level shifters
# stays well inside the one-tick gaps between phases.
set analog_outputs [get_ports {pha phb phs ph1 php phf ph2 dac[*] trim[*]}]
set_output_delay -max 10.0 -clock clk $analog_outputs
set_output_delay -min 0.0 -clock clk $analog_outputs
set_load 0.02 $analog_outputs

# cmp follows the comparator's output latch, which opens with phb three clock edges before
# vt_sar takes the decision. It is timed as a single-cycle input 10 ns after the edge, which
# is conservative.
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports cmp]
set_input_delay -max 10.0 -clock clk [get_ports cmp]
set_input_delay -min 1.0 -clock clk [get_ports cmp]

# RESET
# rst_n is asynchronous and released through the block's own synchroniser.
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
