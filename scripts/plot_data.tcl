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

# int1's first integrating phase after the reset
set figures [blocks::simulate benches/settle.sp settle {error_pct y_final step_v t_start} {} \
    ".control\nsetplot tran1\nwrdata settle_wave.txt v(y1p)-v(y1n) v(p2)\n.endc"]
foreach key {error_pct y_final step_v t_start} { puts "settle_$key = [dict get $figures $key]" }

# OTA1's loop gain, phase 2
set figures [blocks::simulate benches/ota1_ph2.sp loop {gain_db pm_deg ugf_mhz} {} \
    ".control\nwrdata loop_gain.txt tdb tph\n.endc"]
foreach key {gain_db pm_deg ugf_mhz} { puts "loop_$key = [dict get $figures $key]" }

foreach file {spectrum_circuit.txt spectrum_ideal.txt settle_wave.txt loop_gain.txt} {
    if {![file size [file join $env(SIGNOFF_DIR) $file]]} { error "no $file" }
}
