# ==============================================================================
# sta.tcl   routed control logic at one corner in OpenSTA
# ==============================================================================

# sta -no_init -exit flow/sta.tcl, with STA_LIB, STA_NETLIST, STA_SPEF, STA_SDC, STA_OUT
# and STA_CHECK (timing or power) set by benches/flow.py

foreach lib $::env(STA_LIB) {
  read_liberty $lib
}
read_verilog $::env(STA_NETLIST)
link_design ampquadlo_ctrl
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

set out $::env(STA_OUT)

if {$::env(STA_CHECK) eq "power"} {
  report_power -digits 6 > $out/power.rpt
} else {
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  check_setup -verbose > $out/check_setup.rpt
  report_checks -path_delay max -digits 4 -fields {slew cap fanout} > $out/setup.rpt
  report_checks -path_delay min -digits 4 -fields {slew cap fanout} > $out/hold.rpt
  report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
}
