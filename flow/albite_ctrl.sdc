current_design albite_ctrl

# CLOCK
# Both edges launch: rise_q on the rising edge, fall_q and the phase 2 decode on the falling one.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# The flow sources this file again once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# PORT GROUPS
set switch_outputs [get_ports {res zf hold cc clamp xtop[*] ytop[*] xin[*] yo1[*] zmove[*] fo1
                                 store sample_p2 sample_p1 hold_pos hold_neg}]
set status_outputs [get_ports {z_sign z[*] done err}]
set word_inputs [get_ports {start x_sign x[*] y[*]}]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.05 $switch_outputs   ;# one shifter input with its wire
set_load 0.02 $status_outputs

# INPUTS
# The register words come from logic on the rising edge. The decision comes out of ls_down
# during phase 2 and is read on the next rising edge.
set_input_delay -clock clk -max 400.0 $word_inputs
set_input_delay -clock clk -min 0.0 $word_inputs
set_input_delay -clock clk -clock_fall -max 400.0 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports dec]

# The reset comes from the chip's reset logic on the rising edge. Its release is timed
# as recovery and removal at the registers.
set_input_delay -clock clk -max 400.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# OUTPUTS
# Every switch drive must settle within 10 ns of the edge that launches it, on either edge,
# which the half-period capture against the opposite edge enforces.
set switch_settle 10.0
set_output_delay -clock clk -max [expr {$clk_period / 2 - $switch_settle}] $switch_outputs
set_output_delay -clock clk -clock_fall -add_delay -max [expr {$clk_period / 2 - $switch_settle}] $switch_outputs
set_output_delay -clock clk -min 0.0 $switch_outputs
set_output_delay -clock clk -clock_fall -add_delay -min 0.0 $switch_outputs
set_output_delay -clock clk -max 400.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
