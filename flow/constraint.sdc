# ==============================================================================
# constraint.sdc   clocks and ports of the control logic
# ==============================================================================

# flow/run_flow.py and benches/flow.py set the periods (ns) with their margin, and the
# comparators' delays from their record (port, firing edge, longest and shortest ns)
set ref_period  $::env(REF_PERIOD_NS)
set div_period  $::env(DIV_PERIOD_NS)
set comparators $::env(COMPARATOR_DELAYS)
set port_share  0.2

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

# The comparators' outputs follow the ref edge that fires them by their measured
# clock-to-output, the longest at slow and the shortest at fast.
set compared {}
foreach {port edge longest shortest} $comparators {
  set fired [expr {$edge eq "fall" ? "-clock_fall" : ""}]
  set_input_delay -max $longest  -clock ref {*}$fired [get_ports $port]
  set_input_delay -min $shortest -clock ref {*}$fired [get_ports $port]
  lappend compared $port
}

set others {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ni $compared} {
    lappend others $port
  }
}
set_input_delay  [expr {$port_share * $ref_period}] -clock ref $others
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
