# Final timing at one corner

# Load one corner's Liberty in each session, because link_design takes every
# cell from the first library that defines it
read_liberty $::env(PEWCAP_LIB)
read_verilog $::env(PEWCAP_NETLIST)
link_design $::env(PEWCAP_TOP)
read_spef $::env(PEWCAP_SPEF)

# Read the constraints as after the tree
set ::clock_tree_built 1
source $::env(PEWCAP_SDC)

check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
