# Datasheet tables from a sign-off run: the results, or the model's block parameters

set usage "usage: tclsh scripts/datasheet_table.tcl results VALUES_CSV CONFIG_TOML...\n       tclsh scripts/datasheet_table.tcl model MODEL_SNDR_FOLDER"
set corners {tt ss_hot ss_cold ff_cold}

proc show {number {unit ""}} {
    if {$unit eq "dB"} { return [format "%.2f" $number] }
    if {$number == 0} { return 0 }
    set digits [expr {max(0, 2 - int(floor(log10(abs($number)))))}]
    return [format "%.${digits}f" $number]
}

# where each row's figure comes from
set sources {
    power            {extracted int1, other cells schematic}
    int1_            {extracted int1}
    ota1_            {extracted int1}
    ota2_            {schematic int2, extracted int1 beside it}
    int2_            {schematic int2, extracted int1 beside it}
    density          {extracted int1, other cells schematic}
    sampling_input   {extracted int1}
    sampling_selftest {extracted int1}
    sampling_int2    {schematic int2}
    sampling_c2b     {schematic int2}
    startup_late_clock_int2 {schematic int2, extracted int1 beside it}
    startup_late_clock {extracted int1}
    offset_total     {extracted int1, schematic comparator}
    sndr             {model}
    selftest_count   {model, offsets from extracted int1}
    selftest_        {extracted int1, other cells schematic, controller RTL in d_cosim}
    model_agreement  {model against extracted int1 and schematic cells}
    ctrl_            {RTL in Icarus}
    flow_            {routed controller (OpenROAD)}
}

proc source_of {row} {
    foreach {prefix text} $::sources {
        if {[string match $prefix* $row]} { return $text }
    }
    error "no source for row $row"
}

# Read the rows' limits from the configurations, includes first
proc read_rows {path} {
    global rows order
    if {![file readable $path]} { error "can't read $path" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set current ""
    foreach line $lines {
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} { read_rows $included }
        if {[regexp {^\[\[(\w+)\]\]} $line -> table]} {
            set current [expr {$table eq "spec" ? "new" : ""}]
            continue
        }
        if {$current eq ""} { continue }
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            set value [string trim $value {" }]
            if {$key eq "name"} {
                set current $value
                lappend order $value
                set rows($value) [dict create]
            } elseif {$current ne "new"} {
                dict set rows($current) $key $value
            }
        }
    }
}

proc limit_text {row} {
    set spec $::rows($row)
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set parts {}
    if {[dict exists $spec min] && [dict exists $spec max]} {
        lappend parts "[dict get $spec min] to [dict get $spec max]$unit"
    } elseif {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]$unit"
    } elseif {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]$unit"
    }
    if {[dict exists $spec samples]} { lappend parts "[dict get $spec samples] samples" }
    if {[dict exists $spec stretch]} { lappend parts "stretch" }
    return [join $parts ", "]
}

# Print the results table from the values and the configurations' rows
proc results_table {values_file configs} {
    global corners rows order found
    set order {}
    foreach config $configs { read_rows $config }

    # Values by row and corner; samples give a range
    set channel [open $values_file]
    set header [gets $channel]
    if {$header ne "row,where,value,unit,netlist"} { error "$values_file: unexpected header '$header'" }
    while {[gets $channel line] >= 0} {
        lassign [split $line ,] row where value
        if {![string is double -strict $value]} { error "$values_file: no number in '$line'" }
        set corner [lindex $where 0]
        lappend found($row,$corner) $value
    }
    close $channel

    puts "| row | limit | tt | ss_hot | ss_cold | ff_cold | source |"
    puts "|---|---|---|---|---|---|---|"
    foreach row $order {
        set cells {}
        set any 0
        foreach corner $corners {
            if {[info exists found($row,$corner)]} {
                set list [lsort -real $found($row,$corner)]
                set low [lindex $list 0]
                set high [lindex $list end]
                set unit [expr {[dict exists $::rows($row) unit] ? [dict get $::rows($row) unit] : ""}]
                lappend cells [expr {$low == $high ? [show $low $unit] : "[show $low $unit] to [show $high $unit]"}]
                set any 1
            } else {
                lappend cells ""
            }
        }
        if {!$any} { continue }
        puts "| $row | [limit_text $row] | [join $cells { | }] | [source_of $row] |"
    }
}

# Print the model's block parameters at each corner from the model_sndr logs
proc model_table {folder} {
    global corners
    # parameter, scale to the unit shown, unit, what it is
    set parameters {
        gain1      1    V/V  {OTA1 DC gain}
        beta1      1    {}   {OTA1 feedback factor, integrating}
        cp1_cint1  1    {}   {parasitic at int1's virtual ground over Cint1}
        tau1_ph2   1    ns   {OTA1 time constant, integrating}
        tau1_ph1   1    ns   {OTA1 time constant, sampling, int2 loading it}
        slew1      1    V/ns {OTA1 differential slew rate}
        swing1     1    V    {int1 output limit, differential}
        gain2      1    V/V  {OTA2 DC gain}
        beta2      1    {}   {OTA2 feedback factor, integrating}
        cp2_cint2  1    {}   {parasitic at int2's virtual ground over Cint2}
        tau2_ph2   1    ns   {OTA2 time constant, integrating}
        slew2      1    V/ns {OTA2 differential slew rate}
        swing2     1    V    {int2 output limit, differential}
        tau_in     1    ns   {input source, switch and Cs1}
        t_integrate 1   ns   {integrating phase, p2 and p2e on}
        t_sample   1    ns   {sampling phase, p1 and p1e on}
        vref       1    V    {DAC step on Cs1, differential}
        dout_delay 1    ns   {clock rise to dout}
        noise1     1e6  uV   {int1 noise a sample, input-referred, rms (estimate from .noise and kT/C)}
        noise2     1e6  uV   {int2 noise a sample, referred to its y1 input, rms (estimate)}
        offset1    1e3  mV   {int1 offset, input-referred, no mismatch}
        offset_cmp 1e3  mV   {comparator threshold, no mismatch}
        ideal_sqnr_db 1 dB   {ideal loop with a 0.1 uV dither, median of 16 seeds}
        sndr_db    1    dB   {model SNDR, median of 16 seeds}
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
}

switch -- [lindex $argv 0] {
    results {
        if {[llength $argv] < 3} { puts stderr $usage; exit 2 }
        results_table [lindex $argv 1] [lrange $argv 2 end]
    }
    model {
        if {[llength $argv] != 2} { puts stderr $usage; exit 2 }
        model_table [lindex $argv 1]
    }
    default { puts stderr $usage; exit 2 }
}
