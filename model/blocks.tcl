# caudsm model parameters from block simulations

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable boltzmann 1.380649e-23
    # cap_mim_m3_1 area capacitance, fF per um^2 (perimeter left out, so kT/C reads a little high)
    variable mim_ff_per_um2 2.0
    variable details {}
}

# Run folder of this bench
proc blocks::folder {} {
    expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}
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
    set folder [folder]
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

# Every device's share of one noise analysis in a log, as rms volts at the output, and the total
proc blocks::noise_parts {log section} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set start [string first "noise_parts $section\n" $text]
    set end [string first "noise_parts end" $text $start]
    if {$start < 0 || $end < 0} { error "$log has no noise parts for $section" }

    # Keep device totals: MOSFETs end in their model name, other devices have no suffix
    set parts [dict create]
    set total ""
    foreach line [split [string range $text $start $end] \n] {
        if {![regexp {^onoise_total(\S*) = (\S+)$} $line -> name value]} { continue }
        if {![string is double -strict $value]} { error "$log: unreadable noise line '$line'" }
        if {$name eq ""} {
            set total $value
        } elseif {[regexp {^\.m\.(\S+)\.msky130_fd_pr__[a-z0-9_]+$} $name -> path]} {
            dict set parts $path $value
        } elseif {[regexp {^_([a-z][a-z0-9_.]*)$} $name -> device]
                && ![regexp {_(thermal|1overf)$} $device]} {
            dict set parts $device $value
        } elseif {![regexp {^(\.m\..*\.msky130_fd_pr__[a-z0-9_]+\.[a-z0-9]+|_.*_(thermal|1overf))$} $name]} {
            error "$log: noise part '$name' is neither a device nor one of its generators"
        }
    }
    if {$total eq "" || [dict size $parts] == 0} { error "$log: no noise total or parts for $section" }

    # the parts must add up to the total, or a device was missed or counted twice
    set sum 0.0
    dict for {device value} $parts { set sum [expr {$sum + $value**2}] }
    if {abs(sqrt($sum)/$total - 1.0) > 0.01} {
        error "$log: the noise parts of $section add up to [expr {sqrt($sum)}] V, not $total V"
    }
    return [list $total $parts]
}

# Instances of a subcircuit whose gate is a clock phase: the switches
proc blocks::switches {cell} {
    set phases {p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb}
    set channel [open $::env(SIGNOFF_NETLIST)]
    set text [read $channel]
    close $channel
    set inside 0
    set found {}
    set transistors 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} { set inside 0; continue }
        if {!$inside || ![regexp -nocase {^\s*(x\S+)\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet} $line -> instance gate]} {
            continue
        }
        incr transistors
        if {[string tolower $gate] in $phases} { lappend found [string tolower $instance] }
    }
    if {$transistors == 0 || $found eq ""} { error "no transistors or no switches in $cell" }
    return $found
}

# Split the parts of one OTA's output noise: its own and the bias's devices, and the rest
# (switches, DAC, references), which stand in series with the sampling capacitors
proc blocks::split_noise {parts instance cell} {
    set switches [switches $cell]
    set own 0.0
    set series 0.0
    dict for {device value} $parts {
        if {[regexp "^$instance\\.xcore\\.(\[^.\]+)\$" $device -> name]} {
            set group [expr {$name in $switches ? "series" : "own"}]
        } elseif {[string match xint?.xcore.* $device]} {
            set group series
        } elseif {[string match xbias.* $device]} {
            set group own
        } else {
            set group series
        }
        set $group [expr {[set $group] + $value**2}]
    }
    return [list [expr {sqrt($own)}] [expr {sqrt($series)}]]
}

# Model plusargs for this corner and sample: loops, leak, noise, range, slew, timing and, with
# offsets, the offset bench. Figures behind them go to blocks::details.
proc blocks::parameters {{with_offsets 1}} {
    variable boltzmann
    variable mim_ff_per_um2
    variable details
    set kt [expr {$boltzmann * ($::env(SIGNOFF_TEMP) + 273.15)}]

    # capacitors from the netlist, in units of area
    set cs1 [mim_area caudsm_int1 tpp cs1bp]
    set cint1 [mim_area caudsm_int1 vgp y1p]
    set c2a [mim_area caudsm_int2 tpp c2ap]
    set c2b [mim_area caudsm_int2 tpp c2bp]
    set cint2 [mim_area caudsm_int2 vgp y2p]
    foreach name {cs1 cint1 c2a c2b cint2} {
        set farad($name) [expr {[set $name] * $mim_ff_per_um2 * 1e-15}]
    }

    set loops [simulate benches/model_blocks.sp model_blocks {
        gain1 beta1 hold1 tau1_ph2_ns tau1_ph1_ns gain2 beta2 hold2 tau2_ph2_ns tau_in_ns}]
    set range [simulate benches/model_range.sp model_range {range_ok ota1_offset_mv ota2_offset_mv swing1_v swing2_v}]
    if {[dict get $range range_ok] != 1 || [dict get $range swing1_v] < 0.1 || [dict get $range swing2_v] < 0.1} {
        error "model_range: an OTA did not balance or an output limit is below 0.1 V (see model_range.log)"
    }
    set ota [simulate benches/ota_char.sp ota_char {it1_ua it2_ua gm1 gm2}]
    set load [format ".param cs1_load=%.4gf c2b_load=%.4gf" [expr {$farad(cs1)*1e15}] [expr {$farad(c2b)*1e15}]]
    set timing [simulate model/timing.sp timing {timing_ok t_sample_ns t_integrate_ns vref_v dout_delay_ns} \
        [list ".param cs1_load=100f c2b_load=50f" $load]]
    if {[dict get $timing timing_ok] != 1} { error "timing deck: a phase edge, DAC level or dout edge is missing (see timing.log)" }
    dict with loops {}
    dict with ota {}

    # Check the loop figures, since a failed measure can still print a number
    foreach {name low high} {gain1 10 1e6 gain2 10 1e6 beta1 0.1 1 beta2 0.1 1 hold1 0.3 1 hold2 0.3 1
            tau1_ph2_ns 0.01 27 tau1_ph1_ns 0.01 27 tau2_ph2_ns 0.01 27 tau_in_ns 0 27} {
        set value [set $name]
        if {!($value > $low && $value <= $high)} { error "model_blocks: $name = $value, outside $low to $high" }
    }
    if {$hold1 <= $beta1 || $hold2 <= $beta2} { error "model_blocks: a phase-1 feedback factor is below its phase-2 one" }

    # Cp/Cint from the phase-1 loop, where only Cint and Cp stand at the virtual ground
    set cp1_cint1 [expr {1.0/$hold1 - 1.0}]
    set cp2_cint2 [expr {1.0/$hold2 - 1.0}]

    # slew in V/ns: the whole tail into the load, which tau = C/(beta gm) gives
    set slew1 [expr {$it1_ua * 1e-6 / ($tau1_ph2_ns * $beta1 * $gm1)}]
    set slew2 [expr {$it2_ua * 1e-6 / ($tau2_ph2_ns * $beta2 * $gm2)}]

    # Noise per sample, referred to each integrator's input. When phase 2 ends, the sampling
    # capacitors leave with the charge C v_x of the virtual ground's noise v_x, which is beta times
    # the OTA's output noise; series noise of switches and references reaches the output through
    # Cs/Cint. Phase 1 adds kT/C on each side.
    set log [file join [folder] model_blocks.log]
    lassign [noise_parts $log ota1_ph2] out1 parts1
    lassign [noise_parts $log ota2_ph2] out2 parts2
    lassign [split_noise $parts1 xint1 caudsm_int1] own1 series1
    lassign [split_noise $parts2 xint2 caudsm_int2] own2 series2
    set ota1 [expr {$beta1 * $own1}]
    set switch1 [expr {$series1 * $cint1 / $cs1}]
    set ktc1 [expr {sqrt(2.0 * $kt / $farad(cs1))}]
    set noise1 [expr {sqrt($ota1**2 + $switch1**2 + $ktc1**2)}]
    set ota2 [expr {$beta2 * $own2 * ($c2a + $c2b) / $c2a}]
    set switch2 [expr {$series2 * $cint2 / $c2a}]
    set ktc2 [expr {sqrt(2.0 * $kt * ($farad(c2a) + $farad(c2b))) / $farad(c2a)}]
    set noise2 [expr {sqrt($ota2**2 + $switch2**2 + $ktc2**2)}]

    set details [dict create \
        noise1_out_uv [expr {$out1*1e6}] noise1_ota_out_uv [expr {$own1*1e6}] noise1_series_out_uv [expr {$series1*1e6}] \
        noise1_ota_uv [expr {$ota1*1e6}] noise1_switch_uv [expr {$switch1*1e6}] noise1_ktc_uv [expr {$ktc1*1e6}] \
        noise2_out_uv [expr {$out2*1e6}] noise2_ota_out_uv [expr {$own2*1e6}] noise2_series_out_uv [expr {$series2*1e6}] \
        noise2_ota_uv [expr {$ota2*1e6}] noise2_switch_uv [expr {$switch2*1e6}] noise2_ktc_uv [expr {$ktc2*1e6}] \
        ota1_offset_mv [dict get $range ota1_offset_mv] ota2_offset_mv [dict get $range ota2_offset_mv] \
        cp1_ff [expr {$cp1_cint1*$farad(cint1)*1e15}] cp2_ff [expr {$cp2_cint2*$farad(cint2)*1e15}] \
        dout_fall_ns [dict get $timing dout_fall_ns] dout_rise_ns [dict get $timing dout_rise_ns]]

    set args [dict create \
        vref [dict get $timing vref_v] \
        cs1_cint1 [expr {$cs1 / $cint1}] \
        c2a_cint2 [expr {$c2a / $cint2}] \
        c2b_cint2 [expr {$c2b / $cint2}] \
        cp1_cint1 $cp1_cint1 cp2_cint2 $cp2_cint2 \
        gain1 $gain1 beta1 $beta1 gain2 $gain2 beta2 $beta2 \
        tau1_ph2 $tau1_ph2_ns tau1_ph1 $tau1_ph1_ns tau2_ph2 $tau2_ph2_ns \
        slew1 $slew1 slew2 $slew2 \
        t_integrate [dict get $timing t_integrate_ns] t_sample [dict get $timing t_sample_ns] \
        tau_in $tau_in_ns \
        swing1 [dict get $range swing1_v] swing2 [dict get $range swing2_v] \
        noise1 $noise1 noise2 $noise2 \
        dout_delay [dict get $timing dout_delay_ns]]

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
proc blocks::run_model {testbench plusargs {sources {}} {options {}}} {
    variable root
    set folder [folder]
    set binary [file join $folder [file rootname [file tail $testbench]].vvp]
    set files [list [file join $root model caudsm_model.sv] [file join $root $testbench]]
    foreach source $sources { lappend files [file join $root $source] }
    if {[catch {exec iverilog -g2012 {*}$options -o $binary {*}$files 2>@1} message]} {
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
