# Capacitor and OTA current optimiser

package require math::optimize

namespace eval capopt {
    variable twopi [expr {8.0*atan(1.0)}]

    # Keys that every input file must give, with their unit scale
    variable input_keys {
        unit_cap 1e-15 cap_high 1 cap_low 1 bottom_plate 1
        cs1_min 1e-15 unit_min 1e-15 ccm 1e-15 ccmp 1e-15 sense1 1e-15 sense2 1e-15
        wire_vg1 1e-15 wire_tp1 1e-15 wire_o1 1e-15 wire_y1 1e-15
        wire_vg2 1e-15 wire_tp2 1e-15 wire_o2 1e-15 wire_y2 1e-15
        tau1_target 1e-9 tau2_target 1e-9 cl_scale 1e-15 pm_ratio 1 it1_max 1e-6 it2_max 1e-6 finger_current 1e-6
    }
    variable char_keys {it 1e-6 gm 1e-6 ci 1e-15 co 1e-15 p2 1e6}
}

# A plain decimal number; Tcl's own test also takes nan and inf
proc capopt::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Parse "name value" lines; every key must appear once and be a number
proc capopt::parse_pairs {lines keys origin} {
    set values [dict create]
    foreach {lineno line} $lines {
        if {[llength $line] != 2} { error "capopt: $origin:$lineno: expected 'name value', got '$line'" }
        lassign $line name value
        if {![dict exists $keys $name]} { error "capopt: $origin:$lineno: unknown name '$name'" }
        if {[dict exists $values $name]} { error "capopt: $origin:$lineno: '$name' given twice" }
        if {![is_number $value]} { error "capopt: $origin:$lineno: '$value' is not a number" }
        dict set values $name [expr {$value * [dict get $keys $name]}]
    }
    dict for {name scale} $keys {
        if {![dict exists $values $name]} { error "capopt: $origin: '$name' is missing" }
    }
    return $values
}

# Numbered lines of a file, less blanks and comments
proc capopt::read_lines {path} {
    if {![file readable $path]} { error "capopt: cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend lines $lineno $line
    }
    return $lines
}

# The parameters of one device of an xschem schematic, from its "{name=NAME ...}" attributes
proc capopt::device_params {path name} {
    if {![file readable $path]} { error "capopt: cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "\\{name=$name (\[^\}\]*)\\}" $text -> body]} { error "capopt: $path has no device $name" }
    set params [dict create]
    foreach pair [regexp -all -inline {\m[A-Za-z]+=[^ ]+} $body] {
        regexp {^([^=]+)=(.*)$} $pair -> key value
        dict set params $key $value
    }
    return $params
}

# One numeric parameter of a device: a whole count where asked, otherwise a plain number
proc capopt::device_value {path name key {whole 0}} {
    set params [device_params $path $name]
    if {![dict exists $params $key]} { error "capopt: $path: $name has no $key" }
    set value [dict get $params $key]
    if {$whole ? ![string is digit -strict $value] || $value == 0 : ![is_number $value]} {
        error "capopt: $path: $name has $key=$value"
    }
    return $value
}

# What the schematics build: unit counts, tail fingers and load capacitors of both integrators.
# A load capacitor is one MIM device whose value goes with its area, the unit's drawn 5 x 5 um
# being 5.15 x 5.15 um in the model.
proc capopt::read_built {in int1_path int2_path} {
    set unit [dict get $in unit_cap]
    set built [dict create \
        n1 [device_value $int1_path CS1P MF 1] nint1 [device_value $int1_path CI1P MF 1] \
        nt1 [device_value $int1_path M0 nf 1] \
        n2 [device_value $int2_path C2BP MF 1] n2a [device_value $int2_path C2AP MF 1] \
        nint2 [device_value $int2_path CI2P MF 1] nt2 [device_value $int2_path M0 nf 1]]
    if {[dict get $built nint1] != 4*[dict get $built n1]} { error "capopt: $int1_path: Cint1 is not four times Cs1" }
    if {[dict get $built nint2] != 4*[dict get $built n2] || [dict get $built n2a] != 2*[dict get $built n2]} {
        error "capopt: $int2_path: Cint2, C2a and C2b are not 4, 2 and 1 parts"
    }
    foreach {key path name} [list cl1 $int1_path CL1P cl2 $int2_path CL2P] {
        set value 0.0
        if {![catch {device_params $path $name}]} {
            set area [expr {([device_value $path $name W] + 0.15)*([device_value $path $name L] + 0.15)}]
            set value [expr {$unit*[device_value $path $name MF 1]*$area/(5.15*5.15)}]
        }
        dict set built $key $value
    }
    set finger [dict get $in finger_current]
    dict set built cint1 [expr {[dict get $built nint1]*$unit}]
    dict set built cint2 [expr {[dict get $built nint2]*$unit}]
    dict set built it1 [expr {[dict get $built nt1]*$finger}]
    dict set built it2 [expr {[dict get $built nt2]*$finger}]
    return $built
}

proc capopt::read_inputs {path} {
    variable input_keys
    return [parse_pairs [read_lines $path] $input_keys $path]
}

# The OTA characterisation holds one block per corner and OTA, "corner ss_hot ota 1" and its pairs
proc capopt::read_char {path} {
    variable char_keys
    set result [dict create]
    set block ""
    set blocks {}
    foreach {lineno line} [read_lines $path] {
        if {[lindex $line 0] eq "corner"} {
            if {[llength $line] != 4 || [lindex $line 2] ne "ota" || [lindex $line 3] ni {1 2}} {
                error "capopt: $path:$lineno: bad block header '$line'"
            }
            set block [list [lindex $line 1] [lindex $line 3]]
            if {[dict exists $blocks $block]} { error "capopt: $path:$lineno: block $block given twice" }
            dict set blocks $block {}
            continue
        }
        if {$block eq ""} { error "capopt: $path:$lineno: '$line' stands before any block header" }
        dict lappend blocks $block $lineno $line
    }
    dict for {block lines} $blocks {
        dict set result {*}$block [parse_pairs $lines $char_keys "$path ($block)"]
    }
    foreach corner {ss_hot ff_cold} {
        foreach ota {1 2} {
            if {![dict exists $result $corner $ota]} { error "capopt: $path: no block for $corner OTA $ota" }
        }
    }
    return $result
}

# OTA figures at tail current it, by constant current density from the characterised point
proc capopt::ota_at {char corner ota it} {
    set point [dict get $char $corner $ota]
    set ratio [expr {$it / [dict get $point it]}]
    return [dict create \
        gm [expr {[dict get $point gm] * $ratio}] \
        ci [expr {[dict get $point ci] * $ratio}] \
        co [expr {[dict get $point co] * $ratio}] \
        p2 [dict get $point p2]]
}

proc capopt::series {a b} { expr {$a * $b / ($a + $b)} }

# Time constants tau = C_load / (beta Gm) of both OTAs on both phases
proc capopt::taus {in char corner it1 it2 cint1 cint2 cl1 cl2} {
    set scale [dict get $in [expr {$corner eq "ff_cold" ? "cap_low" : "cap_high"}]]
    set kb [dict get $in bottom_plate]
    set cint1 [expr {$cint1 * $scale}]
    set cint2 [expr {$cint2 * $scale}]
    set cl1 [expr {$cl1 * $scale}]
    set cl2 [expr {$cl2 * $scale}]
    set cs1 [expr {$cint1 / 4.0}]
    set c2a [expr {$cint2 / 2.0}]
    set c2b [expr {$cint2 / 4.0}]
    set ota1 [ota_at $char $corner 1 $it1]
    set ota2 [ota_at $char $corner 2 $it2]
    set ccm [dict get $in ccm]
    set sense1 [expr {[dict get $in sense1] * $scale}]
    set sense2 [expr {[dict get $in sense2] * $scale}]

    # OTA1, phase 1: holds y1 and charges C2a
    set cvg [expr {[dict get $ota1 ci] + [dict get $in wire_vg1]}]
    set beta11 [expr {$cint1 / ($cint1 + $cvg)}]
    set out1 [expr {[dict get $ota1 co] + [dict get $in wire_o1] + $kb*$cint1 + [dict get $in wire_y1] + $ccm + $sense1 + $cl1}]
    set load11 [expr {$out1 + $c2a*(1.0 + $kb) + [series $cint1 $cvg]}]

    # OTA1, phase 2: integrates Cs1 into Cint1
    set cvg2 [expr {$cvg + [dict get $in wire_tp1] + $cs1}]
    set beta12 [expr {$cint1 / ($cint1 + $cvg2)}]
    set load12 [expr {$out1 + [series $cint1 $cvg2]}]

    # OTA2, phase 1: holds y2 for the comparator
    set cvg [expr {[dict get $ota2 ci] + [dict get $in wire_vg2]}]
    set beta21 [expr {$cint2 / ($cint2 + $cvg)}]
    set out2 [expr {[dict get $ota2 co] + [dict get $in wire_o2] + $kb*$cint2 + [dict get $in wire_y2] + $ccm + $sense2 + [dict get $in ccmp] + $cl2}]
    set load21 [expr {$out2 + [series $cint2 $cvg]}]

    # OTA2, phase 2: integrates C2a and C2b into Cint2
    set cvg2 [expr {$cvg + [dict get $in wire_tp2] + $c2a + $c2b}]
    set beta22 [expr {$cint2 / ($cint2 + $cvg2)}]
    set load22 [expr {$out2 + [series $cint2 $cvg2]}]

    set gm1 [dict get $ota1 gm]
    set gm2 [dict get $ota2 gm]
    return [dict create \
        tau11 [expr {$load11 / ($beta11 * $gm1)}] tau12 [expr {$load12 / ($beta12 * $gm1)}] \
        tau21 [expr {$load21 / ($beta21 * $gm2)}] tau22 [expr {$load22 / ($beta22 * $gm2)}] \
        beta11 $beta11 beta12 $beta12 beta21 $beta21 beta22 $beta22 \
        load11 $load11 load12 $load12 load21 $load21 load22 $load22 \
        p2_1 [dict get $ota1 p2] p2_2 [dict get $ota2 p2]]
}

# Worst time constant of each phase at the slow corner, each OTA's against its own target,
# and how far the crossover bound is broken at ff_cold
proc capopt::judge {in char it1 it2 cint1 cint2 cl1 cl2} {
    variable twopi
    set slow [taus $in $char ss_hot $it1 $it2 $cint1 $cint2 $cl1 $cl2]
    set fast [taus $in $char ff_cold $it1 $it2 $cint1 $cint2 $cl1 $cl2]
    set target1 [dict get $in tau1_target]
    set target2 [dict get $in tau2_target]
    set phase1 [expr {max([dict get $slow tau11]/$target1, [dict get $slow tau21]/$target2)}]
    set phase2 [expr {max([dict get $slow tau12]/$target1, [dict get $slow tau22]/$target2)}]
    set mean [expr {([dict get $slow tau11] + [dict get $slow tau12])/$target1/4.0 + ([dict get $slow tau21] + [dict get $slow tau22])/$target2/4.0}]
    set excess 0.0
    foreach loop {11 12 21 22} {
        set fc [expr {1.0 / ($twopi * [dict get $fast tau$loop])}]
        set bound [expr {[dict get $in pm_ratio] * [dict get $fast p2_[string index $loop 0]]}]
        set excess [expr {max($excess, $fc/$bound - 1.0)}]
    }
    return [dict create phase1 $phase1 phase2 $phase2 mean $mean excess $excess slow $slow fast $fast]
}

# What the capacitor searches minimise: the worst time constant with a little of the mean, and
# a steep price on breaking the crossover bound
proc capopt::score {verdict} {
    set worst [expr {max([dict get $verdict phase1], [dict get $verdict phase2]) + 0.05*[dict get $verdict mean]}]
    expr {$worst * (1.0 + 100.0*max(0.0, [dict get $verdict excess]))}
}

# Run Nelder-Mead from each start, then restart from the best point, since a collapsed simplex can
# stall on the flat side of a floor
proc capopt::search {objective starts} {
    set best {}
    foreach start $starts {
        set result [math::optimize::nelderMead $objective $start -maxiter 600 -ftol 1e-8]
        if {$best eq "" || [dict get $result y] < [dict get $best y]} { set best $result }
    }
    set scale [lrepeat [llength [lindex $starts 0]] 0.3]
    for {set restart 0} {$restart < 3} {incr restart} {
        set result [math::optimize::nelderMead $objective [dict get $best x] -scale $scale -maxiter 600 -ftol 1e-10]
        if {[dict get $result y] < [dict get $best y]} { set best $result }
    }
    return $best
}

proc capopt::floors {in} {
    set cs1 [expr {max([dict get $in cs1_min], [dict get $in unit_min])}]
    return [list [expr {4.0*$cs1}] [expr {4.0*[dict get $in unit_min]}]]
}

# Capacitors for given currents: minimise the worst time constant of the two phases. The small
# share of the mean in the score keeps the loops that do not set the worst from drifting, and
# absolute values keep each capacitor above its floor without bounds.
proc capopt::size_caps {in char it1 it2} {
    lassign [floors $in] min1 min2
    set cl [dict get $in cl_scale]
    set objective [list apply {{in char it1 it2 min1 min2 cl u v a b} {
        capopt::score [capopt::judge $in $char $it1 $it2 \
            [expr {$min1*(1.0 + abs($u))}] [expr {$min2*(1.0 + abs($v))}] [expr {$cl*abs($a)}] [expr {$cl*abs($b)}]]
    }} $in $char $it1 $it2 $min1 $min2 $cl]
    set best [search $objective {{0.2 0.2 0.0 0.0} {0.5 0.5 1.0 1.0}}]
    lassign [dict get $best x] u v a b
    return [list [expr {$min1*(1.0 + abs($u))}] [expr {$min2*(1.0 + abs($v))}] [expr {$cl*abs($a)}] [expr {$cl*abs($b)}] [dict get $best y]]
}

# Currents: each OTA's tail is scaled until its worst time constant meets its target, since
# tau goes as 1/Gm at constant current density. Where the crossover bound holds tau up, the steps
# shrink slowly, so the rounds are many and the last step is checked
proc capopt::solve {in char} {
    set it1 [expr {[dict get $in it1_max]/4.0}]
    set it2 [expr {[dict get $in it2_max]/4.0}]
    for {set round 0} {$round < 40} {incr round} {
        lassign [size_caps $in $char $it1 $it2] cint1 cint2 cl1 cl2 worst
        set slow [dict get [judge $in $char $it1 $it2 $cint1 $cint2 $cl1 $cl2] slow]
        set need1 [expr {max([dict get $slow tau11], [dict get $slow tau12])/[dict get $in tau1_target]}]
        set need2 [expr {max([dict get $slow tau21], [dict get $slow tau22])/[dict get $in tau2_target]}]
        set it1 [expr {$it1*$need1}]
        set it2 [expr {$it2*$need2}]
    }
    if {abs($need1 - 1.0) > 0.01 || abs($need2 - 1.0) > 0.01} {
        error [format "capopt: the tail currents did not settle (last steps %.3f and %.3f)" $need1 $need2]
    }
    if {$it1 > [dict get $in it1_max] || $it2 > [dict get $in it2_max]} {
        error [format "capopt: the targets need %.1f and %.1f uA of tail, over the budget" [expr {$it1*1e6}] [expr {$it2*1e6}]]
    }
    lassign [size_caps $in $char $it1 $it2] cint1 cint2 cl1 cl2 worst
    return [dict create it1 $it1 it2 $it2 cint1 $cint1 cint2 $cint2 cl1 $cl1 cl2 $cl2 worst $worst]
}

# Load capacitors alone, for fixed currents and integrating capacitors
proc capopt::size_loads {in char it1 it2 cint1 cint2} {
    set cl [dict get $in cl_scale]
    set objective [list apply {{in char it1 it2 cint1 cint2 cl a b} {
        capopt::score [capopt::judge $in $char $it1 $it2 $cint1 $cint2 [expr {$cl*abs($a)}] [expr {$cl*abs($b)}]]
    }} $in $char $it1 $it2 $cint1 $cint2 $cl]
    set best [search $objective {{0.0 0.0} {1.0 1.0}}]
    lassign [dict get $best x] a b
    return [list [expr {$cl*abs($a)}] [expr {$cl*abs($b)}]]
}

# Round to drawable values: unit counts for the capacitors, tails in steps of four fingers,
# load capacitors to 2 fF after sizing them again for the rounded values (under 10 fF they are left out)
proc capopt::round_design {in char solution} {
    set unit [dict get $in unit_cap]
    set finger [dict get $in finger_current]
    lassign [floors $in] min1 min2
    set n1 [expr {max(int(ceil($min1/4.0/$unit - 1e-9)), int(round([dict get $solution cint1]/4.0/$unit)))}]
    set n2 [expr {max(int(ceil($min2/4.0/$unit - 1e-9)), int(round([dict get $solution cint2]/4.0/$unit)))}]
    set nt1 [expr {4*max(1, int(ceil([dict get $solution it1]/$finger/4.0 - 0.02)))}]
    set nt2 [expr {4*max(1, int(ceil([dict get $solution it2]/$finger/4.0 - 0.02)))}]
    set design [dict create n1 $n1 n2 $n2 nt1 $nt1 nt2 $nt2 \
        cint1 [expr {4*$n1*$unit}] cint2 [expr {4*$n2*$unit}] \
        it1 [expr {$nt1*$finger}] it2 [expr {$nt2*$finger}]]
    lassign [size_loads $in $char [dict get $design it1] [dict get $design it2] [dict get $design cint1] [dict get $design cint2]] cl1 cl2
    foreach name {cl1 cl2} value [list $cl1 $cl2] {
        dict set design $name [expr {$value < 10e-15 ? 0.0 : 2.0*round($value/2e-15)*1e-15}]
    }
    return $design
}
