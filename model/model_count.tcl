# caudsm model self-test count with this sample's offsets

source [file join [file dirname [info script]] blocks.tcl]

# Offsets only: with the input shorted the count follows the offset, and the other block
# parameters stay ideal to keep each sample's run short.
set figures [blocks::offset_figures]
foreach key {int1_offset_mv cmp_offset_mv total_offset_mv} { puts "$key = [dict get $figures $key]" }

set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
set params [dict create \
    offset1 [expr {[dict get $figures int1_offset_mv] * 1e-3}] \
    offset_cmp [expr {[dict get $figures cmp_offset_mv] * 1e-3}] \
    seed $seed]

# the count as the controller shifts it out
set output [blocks::run_model model/tb_count.sv $params {rtl/caudsm_selftest.sv}]
if {![regexp {count = ([0-9]+)} $output -> count] || ![regexp {model_ones = ([0-9]+)} $output -> ones]} {
    error "model gave no count: $output"
}
puts "model_ones = $ones"
puts "count = $count"
