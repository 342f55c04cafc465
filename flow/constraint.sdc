# gyrel_ctrl on ASAP7, in ps and fF

current_design gyrel_ctrl

# clocks
create_clock -name clk -period 2500 [get_ports clk]
# fdiv reaches about 1.17 GHz in the gain count at N = 8, so it is timed at 1.25 GHz
create_clock -name fdiv -period 800 [get_ports fdiv]

# Only fdiv_gray into gray_meta crosses, in Gray code, and rst_n enters both domains
# through its own synchroniser, so no path between the clocks is timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks fdiv]

# edge jitter of the reference and the ring, with margin
set_clock_uncertainty 20 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# port budgets
set bus_inputs [get_ports {addr[*] wdata[*] write}]
set core_outputs [get_ports {band[*] icp[*] divsel[*] hold presel[*] pre[*] en cp_en}]
set status_outputs [get_ports {locked cal_fail}]

# The tile's bus master launches on clk and keeps 40 % of the cycle for its own logic and wires
set_input_delay -clock clk -max 1000 $bus_inputs
set_input_delay -clock clk -min 50 $bus_inputs

# rdata is combinational from addr and is captured by the bus master at the next edge, with 40 % on its side
set_output_delay -clock clk -max 1000 [get_ports {rdata[*]}]
set_output_delay -clock clk -min 0 [get_ports {rdata[*]}]

# rst_n only clears the two reset synchronisers, so it gets the bus inputs' budget
set_input_delay -clock clk -max 1000 [get_ports rst_n]
set_input_delay -clock clk -min 50 [get_ports rst_n]

# The analog core takes its controls as levels, and half a cycle is left for the wires into it
set_output_delay -clock clk -max 1250 $core_outputs
set_output_delay -clock clk -min 0 $core_outputs

# locked and cal_fail go to the tile's status register, with the bus budget
set_output_delay -clock clk -max 1000 $status_outputs
set_output_delay -clock clk -min 0 $status_outputs
