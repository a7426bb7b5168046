# Worst slack at each corner

source $::env(SCRIPTS_DIR)/util.tcl

# Load the finished design with the flow's own corners
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Report the clocks as timed
foreach clock [all_clocks] {
  puts "corner_slack clock [get_name $clock] period_ns [get_property $clock period]"
}

# Report setup and hold at each corner
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set setup [expr {1e9 * [sta::worst_slack_scene $scene max]}]
  set hold [expr {1e9 * [sta::worst_slack_scene $scene min]}]
  puts [format "corner_slack corner %s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}
