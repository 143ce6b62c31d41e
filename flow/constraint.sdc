# asap7 Liberty times are in ps and capacitances in fF
current_design spreadclock_ctrl

set ref_period 4000.0

# the shortest divider period: N = 10 less a +3 jump (9.85 ring periods) at the ring's top frequency, 9.4795 GHz at
# band 0 with vctrl at its top (div bench at ff, -40 C; 9.304 GHz at 125 C): 9.85 / 9.4795 GHz = 1039.1 ps
set fb_period 1039.0

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_fb -period $fb_period [get_ports clk_fb]

# derates on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# ports against the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set ref_edge [at_mean_arrival clk_ref]

set bus_inputs [get_ports {reg_we reg_addr* reg_wdata*}]
set_input_delay {*}$ref_edge -max 1200.0 $bus_inputs
set_input_delay {*}$ref_edge -min 100.0 $bus_inputs
set_input_delay {*}$ref_edge -max 1200.0 [get_ports rst_n]
set_input_delay {*}$ref_edge -min 100.0 [get_ports rst_n]

set ref_outputs [get_ports {reg_rdata* n* band* seg* icp* bias_en bias_fast pump_en force_lo force_mid force_hi div_rst lock cal_fail}]
set_output_delay {*}$ref_edge -max 1200.0 $ref_outputs
set_output_delay {*}$ref_edge -min 0.0 $ref_outputs

# the mux's register takes ptr on a ring edge after the divider's load strobe, not on clk_fb, so ptr is bounded from
# fb's own rising edge at the port rather than from a register's clock
set_output_delay -clock clk_fb -max 0.0 [get_ports ptr*]
set_output_delay -clock clk_fb -min 0.0 [get_ports ptr*]
set_max_delay 1000.0 -from [get_clocks clk_fb] -to [get_ports ptr*]

# crossings, each bounded by a clk_fb period from launch register to first stage, hold not checked
set crossing_max $fb_period

# the fb count reaches clk_ref as a Gray code, so its bits need only arrive within one count of each other
set_max_delay $crossing_max -ignore_clock_latency -from [get_clocks clk_fb] -to [get_cells {fb_count_sync.meta*}]
# the Gray code's first stage samples asynchronously, so it has no hold requirement
set_false_path -hold -from [get_clocks clk_fb] -to [get_cells {fb_count_sync.meta*}]

# spread on is a level and the settings a quasi-static word that is taken once two samples agree
set_max_delay $crossing_max -ignore_clock_latency -from [get_clocks clk_ref] -to [get_cells {spread_sync.meta* settings_sync.meta*}]
# first stages of the clk_fb synchronisers, sampled asynchronously
set_false_path -hold -from [get_clocks clk_ref] -to [get_cells {spread_sync.meta* settings_sync.meta*}]

# rst_n and the sequencer's release reach the clk_fb reset synchroniser, whose two stages retime the release, and the
# sequencer waits many reference cycles before it uses the clk_fb domain, so a reference period bounds them
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_cells {fb_reset.meta* fb_reset.sync_rst_n*}]
# an asynchronous reset into the synchroniser has no removal requirement against clk_fb
set_false_path -hold -from [get_clocks clk_ref] -to [get_cells {fb_reset.meta* fb_reset.sync_rst_n*}]
