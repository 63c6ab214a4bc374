# ==============================================================================
# constraint.sdc   clocks and ports of the control logic
# ==============================================================================

# flow/run_flow.py and benches/flow.py set the periods (ns) with their margin
set ref_period $::env(REF_PERIOD_NS)
set div_period $::env(DIV_PERIOD_NS)
set port_share 0.2

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name ref -period $ref_period [get_ports ref]
create_clock -name div -period $div_period [get_ports div_out]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  [expr {$port_share * $ref_period}] -clock ref [all_inputs -no_clocks]
set_output_delay [expr {$port_share * $ref_period}] -clock ref [all_outputs]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# The Gray count is sampled on the reference's falling edge. Its bits must arrive
# within one divider period of each other so that a read is the old or the new count.
set_max_delay -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref] $div_period
set_false_path -hold -from [get_clocks div] -to [get_clocks ref]

# div_rst_n is released asynchronously to div_out and bounded alike. The count is
# read only as a difference over a later window, so an edge split at release is harmless.
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to [get_clocks div] $div_period
set_false_path -hold -from [get_clocks ref] -to [get_clocks div]
