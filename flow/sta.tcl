# ============================================================================
# sta.tcl    Routed SAR logic timed at one Liberty corner
# ============================================================================

foreach name {SAFLO_CORNER SAFLO_LIBERTY SAFLO_NETLIST SAFLO_SPEF SAFLO_SDC} {
    if {![info exists ::env($name)]} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

read_liberty $::env(SAFLO_LIBERTY)
read_verilog $::env(SAFLO_NETLIST)
link_design saflo_sar
read_spef $::env(SAFLO_SPEF)
read_sdc $::env(SAFLO_SDC)
set_propagated_clock [all_clocks]

# The SDC holds the same derates; they are set again here so that the
# figures never depend on the SDC keeping them.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

puts "corner $::env(SAFLO_CORNER)"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit 0
