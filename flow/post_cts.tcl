# the port budgets move to the built tree, then setup and hold repair at both corners
set ::clock_tree_built 1
read_sdc $::env(VBR_SDC)
estimate_parasitics -placement
repair_timing_helper
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
detailed_placement
check_placement -verbose
estimate_parasitics -placement
