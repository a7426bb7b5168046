# Datasheet table of the model's block parameters, from a sign-off run's model_sndr logs

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/datasheet_model.tcl MODEL_SNDR_FOLDER"
    exit 2
}
set folder [lindex $argv 0]
set corners {tt ss_hot ss_cold ff_cold}

# parameter, scale to the unit shown, unit, what it is
set parameters {
    gain1      1    V/V  {OTA1 DC gain}
    beta1      1    {}   {OTA1 feedback factor, integrating}
    tau1_ph2   1    ns   {OTA1 time constant, integrating}
    tau1_ph1   1    ns   {OTA1 time constant, sampling, int2 loading it}
    slew1      1    V/ns {OTA1 differential slew rate}
    swing1     1    V    {int1 output limit, differential}
    gain2      1    V/V  {OTA2 DC gain}
    beta2      1    {}   {OTA2 feedback factor, integrating}
    tau2_ph2   1    ns   {OTA2 time constant, integrating}
    slew2      1    V/ns {OTA2 differential slew rate}
    swing2     1    V    {int2 output limit, differential}
    tau_in     1    ns   {input source, switch and Cs1}
    noise1     1e6  uV   {int1 noise a sample, input-referred, rms (estimate from .noise and kT/C)}
    noise2     1e6  uV   {int2 noise a sample, referred to its y1 input, rms (estimate)}
    offset1    1e3  mV   {int1 offset, input-referred, no mismatch}
    offset_cmp 1e3  mV   {comparator threshold, no mismatch}
    ideal_sqnr_db 1 dB   {ideal loop on the same tone and FFT}
    sndr_db    1    dB   {model SNDR}
}

# Read each corner's printed figures
foreach corner $corners {
    set log [file join $folder $corner command.log]
    if {![file readable $log]} { error "no $log" }
    set channel [open $log]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name number] && [string is double -strict $number]} {
            set value($corner,$name) $number
        }
    }
    close $channel
}

proc show {number {unit ""}} {
    if {$unit eq "dB"} { return [format "%.2f" $number] }
    if {$number == 0} { return 0 }
    set digits [expr {max(0, 2 - int(floor(log10(abs($number)))))}]
    return [format "%.${digits}f" $number]
}

puts "| parameter | unit | tt | ss_hot | ss_cold | ff_cold |"
puts "|---|---|---|---|---|---|"
foreach {name scale unit about} $parameters {
    set cells {}
    foreach corner $corners {
        if {![info exists value($corner,$name)]} { error "$corner: no $name" }
        lappend cells [show [expr {$value($corner,$name) * $scale}] $unit]
    }
    puts "| $about | $unit | [join $cells { | }] |"
}
