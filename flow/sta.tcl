set base $::env(VBR_ROOT)/build/flow
set results $base/results/sky130hd/vbr_selftest/base
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb

# slow with max RC, fast with min RC
define_process_corner -ext_model_index 0 X
foreach {corner rc} {slow max fast min} {
  extract_parasitics -ext_model_file $rules.$rc.calibre
  write_spef $base/6_final_$rc.spef
}

set ::clock_tree_built 1
read_sdc $::env(VBR_ROOT)/flow/constraint.sdc
# after the SDC's loads
read_spef -corner slow $base/6_final_max.spef
read_spef -corner fast $base/6_final_min.spef

check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock \
  -unconstrained_endpoints -loops -generated_clocks
# worst slack in seconds, read by figures.py
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts "slack $corner setup [sta::worst_slack_scene $scene max]"
  puts "slack $corner hold [sta::worst_slack_scene $scene min]"
  report_checks -scenes $corner -path_delay min_max -format end -group_path_count 3
}
report_checks -path_delay min_max -fields {slew cap fanout} -digits 3

# size and cells
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts [format "die %.2f x %.2f um" [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]]
puts [format "core %.2f x %.2f um" [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]]
set all 0
set logic 0
foreach inst [$block getInsts] {
  incr all
  if {![regexp {__(fill|decap|tapvpwrvgnd)_} [[$inst getMaster] getName]]} { incr logic }
}
puts "cells $logic logic, $all with fill, decap and taps"
