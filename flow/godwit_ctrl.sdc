# Godwit-clock logic godwit_ctrl: constraints (ps, fF)
current_design godwit_ctrl

# REF, 250 MHz
create_clock -name ref -period 4000 [get_ports clk_ref]
# FB at its fastest count: band 7 at V_PRE at ff (9.09 GHz) x1.1, N = 8
create_clock -name fb -period 800 [get_ports fb]

# 5 % on-chip variation: a derate, not uncertainty, so that it scales every path, hold too
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REF buffer, divider, window cell and bus drivers
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
# analog blocks' CMOS inputs and wiring
set_load 4 [all_outputs]

# register bus, REF-synchronous: 40 % of the cycle outside on each side
set bus_in [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock ref -max 1600 $bus_in
set_input_delay -clock ref -min 0 $bus_in
set_output_delay -clock ref -max 1600 [get_ports {reg_rdata[*]}]
set_output_delay -clock ref -min 0 [get_ports {reg_rdata[*]}]

# controls to the analog blocks: settled half a REF cycle before the next edge
set ctrl_out [get_ports {ndiv[*] cpc[*] band[*] preset pfd_en fl_en bias_en lock lol}]
set_output_delay -clock ref -max 2000 $ctrl_out
set_output_delay -clock ref -min 0 $ctrl_out

# asynchronous inputs, each into a two-flop synchroniser: bounded to a quarter REF cycle
set async_in [get_ports {rst_n inw outl}]
set_input_delay -clock ref 0 $async_in
set_max_delay 1000 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in
# rst_n's fall takes the outputs to their reset levels through one gate, at once and without REF;
# its rise reaches them only through the synchroniser's flops
set_false_path -from [get_ports rst_n] -to [all_outputs]

# REF-FB crossings (run, ack, the count frozen while read):
# bounded to one FB period, no hold relation
set_max_delay 800 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fb]
set_max_delay 800 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref]
