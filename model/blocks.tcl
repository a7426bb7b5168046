# caudsm model parameters from block simulations

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable boltzmann 1.380649e-23
    # cap_mim_m3_1 area capacitance, fF per um^2 (perimeter left out, so kT/C reads a little high)
    variable mim_ff_per_um2 2.0
}

# Write a bench deck with the run's header and netlist in front, its includes made absolute
proc blocks::compose {deck target {replace {}} {extra {}}} {
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "$name is not set or not readable"
        }
    }
    set source [file join $root $deck]
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel

    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            if {[file pathtype $path] ne "absolute"} {
                set path [file normalize [file join [file dirname $source] $path]]
            }
            set line ".include $path"
        }
        lappend body $line
    }
    set body [join $body \n]

    # swap a parameter line, and insist that it was there exactly once
    foreach {old new} $replace {
        set at [string first $old $body]
        if {$at < 0 || [string first $old $body [expr {$at + 1}]] >= 0} {
            error "$deck: expected exactly one '$old'"
        }
        set body [string replace $body $at [expr {$at + [string length $old] - 1}] $new]
    }

    # add lines of our own ahead of the deck's end
    if {$extra ne ""} {
        if {![regexp -nocase -indices {\n\.end\s*$} $body at]} { error "$deck has no .end line" }
        set body [string replace $body [lindex $at 0] [lindex $at 0] "\n$extra\n"]
    }

    set channel [open $target w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel $body
    close $channel
}

# Run one deck in ngspice and return the figures it echoed, all of them required
proc blocks::simulate {deck name required {replace {}} {extra {}}} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
    set target [file join $folder $name.sp]
    set log [file join $folder $name.log]
    compose $deck $target $replace $extra
    puts "simulating $deck"
    flush stdout
    # run in the run folder, where the deck's own output files belong
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $target > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck ($message), see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|simulation\(s\) aborted|timestep too small).*$} $text line]} {
        error "$deck: $line (see $log)"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    foreach key $required {
        if {![dict exists $figures $key]} { error "$deck gave no $key (see $log)" }
    }
    return $figures
}

# Count the unit capacitors between two nets of one subcircuit, m included, as um^2
proc blocks::mim_area {cell netA netB} {
    set channel [open $::env(SIGNOFF_NETLIST)]
    set text [read $channel]
    close $channel
    set inside 0
    set area 0.0
    set pending ""
    foreach raw [split $text \n] {
        # join continuation lines
        if {[string match "+*" $raw]} {
            set pending "$pending [string range $raw 1 end]"
            continue
        }
        set line $pending
        set pending $raw
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} { set inside 0; continue }
        if {!$inside || ![regexp -nocase {cap_mim_m3_1} $line]} { continue }
        set words [regexp -all -inline {\S+} $line]
        set nets [lsort [lrange $words 1 2]]
        if {$nets ne [lsort [list $netA $netB]]} { continue }
        set width 0
        set length 0
        set copies 1
        foreach word [lrange $words 4 end] {
            if {[regexp -nocase {^w=([0-9.eE+-]+)$} $word -> width]} { continue }
            if {[regexp -nocase {^l=([0-9.eE+-]+)$} $word -> length]} { continue }
            if {[regexp {^m=([0-9]+)$} $word -> copies]} { continue }
        }
        set area [expr {$area + $copies * $width * $length}]
    }
    if {$area <= 0} { error "no cap_mim_m3_1 between $netA and $netB in $cell" }
    return $area
}

# Model plusargs for this corner and sample: loops, noise, range, slew and, with offsets, the offset bench
proc blocks::parameters {{with_offsets 1}} {
    variable boltzmann
    variable mim_ff_per_um2
    set temp_k [expr {$::env(SIGNOFF_TEMP) + 273.15}]

    set loops [simulate benches/model_blocks.sp model_blocks {
        gain1 beta1 tau1_ph2_ns tau1_ph1_ns gain2 beta2 tau2_ph2_ns tau_in_ns noise1_out_uv noise2_out_uv}]
    set range [simulate benches/model_range.sp model_range {swing1_v swing2_v}]
    set ota [simulate benches/ota_char.sp ota_char {it1_ua it2_ua gm1 gm2}]

    # capacitor ratios from the netlist, in units of area
    set cs1 [mim_area caudsm_int1 tpp cs1bp]
    set cint1 [mim_area caudsm_int1 vgp y1p]
    set c2a [mim_area caudsm_int2 tpp c2ap]
    set c2b [mim_area caudsm_int2 tpp c2bp]
    set cint2 [mim_area caudsm_int2 vgp y2p]
    set cs1_farad [expr {$cs1 * $mim_ff_per_um2 * 1e-15}]

    dict with loops {}
    dict with ota {}

    # slew in V/ns: the whole tail into the load, which tau = C/(beta gm) gives
    set slew1 [expr {$it1_ua * 1e-6 / ($tau1_ph2_ns * $beta1 * $gm1)}]
    set slew2 [expr {$it2_ua * 1e-6 / ($tau2_ph2_ns * $beta2 * $gm2)}]

    # Noise per sample, referred to each integrator's input. Phase 2 stores the OTA's noise as
    # charge on the capacitors at its virtual ground: (1 - beta) of the output noise, times
    # Cint/Cs. Phase 1 adds kT/C of Cs1 on each side.
    set ota1_in [expr {$noise1_out_uv * 1e-6 * (1.0 - $beta1) * $cint1 / $cs1}]
    set ktc1 [expr {2.0 * $boltzmann * $temp_k / $cs1_farad}]
    set noise1 [expr {sqrt($ota1_in**2 + $ktc1)}]
    set noise2 [expr {$noise2_out_uv * 1e-6 * (1.0 - $beta2) * $cint2 / $c2a}]

    set args [dict create \
        cs1_cint1 [expr {$cs1 / $cint1}] \
        c2a_cint2 [expr {$c2a / $cint2}] \
        c2b_cint2 [expr {$c2b / $cint2}] \
        gain1 $gain1 beta1 $beta1 gain2 $gain2 beta2 $beta2 \
        tau1_ph2 $tau1_ph2_ns tau1_ph1 $tau1_ph1_ns tau2_ph2 $tau2_ph2_ns \
        slew1 $slew1 slew2 $slew2 \
        tau_in $tau_in_ns \
        swing1 [dict get $range swing1_v] swing2 [dict get $range swing2_v] \
        noise1 $noise1 noise2 $noise2]

    if {$with_offsets} {
        set args [dict merge $args [offsets]]
    }
    return $args
}

# Run the offset bench, and fail where it could not read one of its offsets
proc blocks::offset_figures {} {
    set figures [simulate benches/offset.sp offset {int1_ok int1_offset_mv cmp_offset_mv total_offset_mv out_of_range}]
    if {[dict get $figures int1_ok] != 1} { error "offset bench: int1's drift could not be read (see offset.log)" }
    if {[dict get $figures out_of_range] != 0} { error "offset bench: comparator threshold out of its ramp" }
    return $figures
}

# Offsets of this corner and sample from the offset bench, in volts
proc blocks::offsets {} {
    set figures [offset_figures]
    return [list offset1 [expr {[dict get $figures int1_offset_mv] * 1e-3}] \
                 offset_cmp [expr {[dict get $figures cmp_offset_mv] * 1e-3}]]
}

# Compile a model testbench with Icarus and run it with the given plusargs
proc blocks::run_model {testbench plusargs {sources {}}} {
    variable root
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
    set binary [file join $folder [file rootname [file tail $testbench]].vvp]
    set files [list [file join $root model caudsm_model.sv] [file join $root $testbench]]
    foreach source $sources { lappend files [file join $root $source] }
    if {[catch {exec iverilog -g2012 -o $binary {*}$files 2>@1} message]} {
        error "iverilog failed on $testbench: $message"
    }
    set command [list vvp -n $binary]
    dict for {key value} $plusargs { lappend command "+$key=$value" }
    puts "running $testbench"
    flush stdout
    if {[catch {exec {*}$command 2>@1} output]} {
        error "vvp failed on $testbench: $output"
    }
    return $output
}
