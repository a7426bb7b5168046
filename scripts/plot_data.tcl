# Waveforms and spectra for the datasheet plots

source [file join [file dirname [info script]] .. model blocks.tcl]

# model spectra, circuit and ideal loop
puts "running the model's tone test"
flush stdout
if {[catch {exec tclsh [file join $blocks::root model model_sndr.tcl] 2>@1} output]} {
    error "model_sndr failed: $output"
}
if {![regexp {sndr_db = (-?[0-9.]+)} $output -> sndr]} { error "model_sndr gave no SNDR" }
puts "sndr_db = $sndr"

# int1 on the loop's largest step after the reset, both signs of input
set required {error_pct error_pos_pct error_neg_pct end_pos_v end_neg_v step_pos_v step_neg_v start_pos_s start_neg_s}
set figures [blocks::simulate benches/settle_loop.sp settle $required {} \
    ".control\nsetplot tran1\nwrdata settle_pos.txt v(xdut.y1p)-v(xdut.y1n)\nsetplot tran2\nwrdata settle_neg.txt v(xdut.y1p)-v(xdut.y1n)\n.endc"]
foreach key $required { puts "settle_$key = [dict get $figures $key]" }

# OTA1's loop gain, phase 2
set figures [blocks::simulate benches/ota1_ph2.sp loop {gain_db pm_deg ugf_mhz} {} \
    ".control\nwrdata loop_gain.txt tdb tph\n.endc"]
foreach key {gain_db pm_deg ugf_mhz} { puts "loop_$key = [dict get $figures $key]" }

foreach file {spectrum_circuit.txt spectrum_ideal.txt settle_pos.txt settle_neg.txt loop_gain.txt} {
    if {![file size [file join $env(SIGNOFF_DIR) $file]]} { error "no $file" }
}
