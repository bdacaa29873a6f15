# Sequencer constraints

# Clock
# The 10 MS/s range sets the period, since the 2.5 MS/s range runs at 400 ns.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.2 [get_ports clk]

# Derate early and late paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Synchronous inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {sleep range rst_n}]
set_input_delay -clock clk -max 20 [get_ports {sleep range}]
set_input_delay -clock clk -min 0 [get_ports {sleep range}]

# Asynchronous reset
# rst_n is not synchronous to clk. It gets an input delay only so that its
# paths start, and the max delay below takes the place of the clock's
# recovery requirement. Hold and removal are left out.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Outputs to the analog core
# The clock generator expects enable and precharge to change just after a
# rising clk edge and never while clk is low, so they must change after the
# edge (-min 0) and settle within 10 ns of it (-max 90). enable drives about
# 65 fF of gate in the core, plus its wiring.
set_load 0.1 [all_outputs]
set_output_delay -clock clk -max 90 [get_ports {precharge ready}]
set_output_delay -clock clk -min 0 [all_outputs]

# enable
# enable rises through one gate as soon as sleep falls, so max delays take the
# place of its 90 ns output delay, which STA would also charge to the path from
# sleep. The zero output delay leaves them to measure enable at the port.
# sleep comes within 20 ns of the edge and enable must follow within 10 ns,
# long before clk falls. The fall from the power-down register keeps the
# 10 ns of the other outputs.
set_output_delay -clock clk -max 0 [get_ports enable]
set_max_delay 30 -from [get_ports sleep] -to [get_ports enable]
set_max_delay 10 -from [get_clocks clk] -to [get_ports enable]
