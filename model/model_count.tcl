# caudsm model self-test count on this sample's own block parameters

source [file join [file dirname [info script]] blocks.tcl]

# block parameters and offsets of this corner and sample
set params [blocks::parameters 0]
set figures [blocks::offset_figures]
foreach key {int1_offset_mv cmp_offset_mv total_offset_mv} { puts "$key = [dict get $figures $key]" }
dict set params offset1 [expr {[dict get $figures int1_offset_mv] * 1e-3}]
dict set params offset_cmp [expr {[dict get $figures cmp_offset_mv] * 1e-3}]
dict for {key value} $params { puts "$key = $value" }
dict for {key value} $blocks::details { puts "$key = $value" }

set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}]
dict set params seed $seed

# the count as the controller shifts it out
set output [blocks::run_model model/tb_count.sv $params {rtl/caudsm_selftest.sv}]
if {![regexp {count = ([0-9]+)} $output -> count] || ![regexp {model_ones = ([0-9]+)} $output -> ones]} {
    error "model gave no count: $output"
}
puts "model_ones = $ones"
puts "count = $count"
