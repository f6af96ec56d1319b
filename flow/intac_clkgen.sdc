# ==============================================================================
# intac_clkgen.sdc   clock generator timing constraints
# ==============================================================================

current_design intac_clkgen

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period   2500.0
set io_fraction  0.2

create_clock -name CLK -period $clk_period [get_ports CLK]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# RSTN is released between two CLK edges, as in the chain benches, which times
# the recovery and removal of every flip-flop's asynchronous reset.
set_input_delay  [expr {$clk_period * $io_fraction}] -clock CLK [get_ports RSTN]
set_output_delay [expr {$clk_period * $io_fraction}] -clock CLK [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
