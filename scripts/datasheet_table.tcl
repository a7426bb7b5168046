# Datasheet results table from a sign-off run's values

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/datasheet_table.tcl VALUES_CSV CONFIG_TOML..."
    exit 2
}
set values_file [lindex $argv 0]
set configs [lrange $argv 1 end]
set corners {tt ss_hot ss_cold ff_cold}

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

proc show {number {unit ""}} {
    if {$unit eq "dB"} { return [format "%.2f" $number] }
    if {$number == 0} { return 0 }
    set digits [expr {max(0, 2 - int(floor(log10(abs($number)))))}]
    return [format "%.${digits}f" $number]
}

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
