current_design synth_logic

# CLOCKS
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name div -period 8.0 [get_ports div]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# APB
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock ref_clk -max 6.0 $apb_inputs
set_input_delay -clock ref_clk -min 0.2 $apb_inputs
set_output_delay -clock ref_clk -max 6.0 $apb_outputs
set_output_delay -clock ref_clk -min 0.0 $apb_outputs

# ANALOG CORE, REFERENCE SIDE
# count is read one reference cycle after win falls, but is timed as a plain input
set_input_delay -clock ref_clk -max 10.0 [get_ports {count[*]}]
set_input_delay -clock ref_clk -min 1.0 [get_ports {count[*]}]
set core_outputs [get_ports {bias_en en pfd_en pre tap[*] div_rst win clr band[*] icp[*] \
  trim_up[*] trim_dn[*] mdac4 locked lock_lost cal_fail search_fail}]
set_output_delay -clock ref_clk -max 10.0 $core_outputs
set_output_delay -clock ref_clk -min 0.0 $core_outputs

# ANALOG CORE, DIVIDER SIDE
# The comparator changes residue only at its strobe, at least a VCO period after a divider edge.
set_input_delay -clock div -max 4.0 [get_ports residue]
set_input_delay -clock div -min 1.0 [get_ports residue]
set divider_outputs [get_ports {p[*] code[*] sign sample}]
set_output_delay -clock div -max 4.0 $divider_outputs
set_output_delay -clock div -min 0.0 $divider_outputs

# RESET
# rst_n clears and releases the reference domain through its own two-flop synchronizer,
# so the release is bounded by one reference period and has no hold check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CROSSINGS
# ref_clk and div are asynchronous. Words cross by a load handshake whose copy is taken
# two destination edges after the request, and bits by two-flop synchronizers; the edge
# count crosses in Gray code. Every crossing path is bounded by one divider period, so a
# word is settled before it is loaded and Gray bits arrive in order, and has no hold check.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]
