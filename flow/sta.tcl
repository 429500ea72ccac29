# DESIGN
# Run once for each corner, because sign-off times one corner at a time.
foreach liberty $::env(FLOW_LIBERTY) { read_liberty $liberty }
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design coch_seq

# CONSTRAINTS AND PARASITICS
# The SPEF is read after the SDC, because a load set later is timed wrongly until it is read again.
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# FIGURES
set_cmd_units -time ns
puts "corner $::env(FLOW_CORNER)"
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_power -digits 4
