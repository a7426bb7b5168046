# Capacitor optimiser tests

source [file join [file dirname [info script]] helpers.tcl]
start_suite capopt

source [file join $root scripts capopt.tcl]
set cases [file join $root tests cases capopt]

proc near {value expected tolerance} { expr {abs($value - $expected) <= $tolerance*abs($expected)} }

set in [capopt::read_inputs [file join $cases inputs.txt]]
set char [capopt::read_char [file join $cases char.txt]]

# Known answers, worked by hand: Cint1 400 fF, Cint2 200 fF, gm 100 uS at 10 uA
test known-tau-1 {OTA1 integrating: beta 0.8, load 80 fF, 1.0 ns} {
    set t [capopt::taus $in $char ss_hot 10e-6 10e-6 400e-15 200e-15 0 0]
    list [near [dict get $t beta12] 0.8 1e-9] [near [dict get $t tau12] 1.0e-9 1e-9]
} {1 1}

test known-tau-2 {OTA1 sampling phase carries C2a: 100 fF, 1.0 ns} {
    set t [capopt::taus $in $char ss_hot 10e-6 10e-6 400e-15 200e-15 0 0]
    near [dict get $t tau11] 1.0e-9 1e-9
} 1

test known-tau-3 {OTA2 integrating: beta 4/7, load 600/7 fF plus 100 fF, 3.25 ns} {
    set t [capopt::taus $in $char ss_hot 10e-6 10e-6 400e-15 200e-15 0 0]
    list [near [dict get $t beta22] [expr {4.0/7}] 1e-9] [near [dict get $t tau22] 3.25e-9 1e-9]
} {1 1}

test known-solution {least currents meeting 2 ns and 3 ns: 5 uA and 10.83 uA, floors, no load capacitors} {
    set s [capopt::solve $in $char]
    list [near [dict get $s it1] 5e-6 0.02] [near [dict get $s it2] [expr {10e-6*3.25/3.0}] 0.02] \
        [near [dict get $s cint1] 400e-15 0.02] [near [dict get $s cint2] 200e-15 0.02] \
        [expr {[dict get $s cl1] < 2e-15}] [expr {[dict get $s cl2] < 2e-15}]
} {1 1 1 1 1 1}

# The CMFB sense capacitors load their own OTA's output on both phases
test sense-load-1 {100 fF of sense on OTA1 adds 1.0 ns on phase 1 and 1.25 ns on phase 2} {
    set t [capopt::taus [dict replace $in sense1 100e-15] $char ss_hot 10e-6 10e-6 400e-15 200e-15 0 0]
    list [near [dict get $t tau11] 2.0e-9 1e-9] [near [dict get $t tau12] 2.25e-9 1e-9]
} {1 1}

test sense-load-2 {sense on OTA2 leaves OTA1 alone and adds to both of OTA2's loads} {
    set a [capopt::taus $in $char ss_hot 10e-6 10e-6 400e-15 200e-15 0 0]
    set b [capopt::taus [dict replace $in sense2 100e-15] $char ss_hot 10e-6 10e-6 400e-15 200e-15 0 0]
    list [near [dict get $b tau12] [dict get $a tau12] 1e-12] \
        [near [dict get $b load21] [expr {[dict get $a load21] + 100e-15}] 1e-9] \
        [near [dict get $b load22] [expr {[dict get $a load22] + 100e-15}] 1e-9]
} {1 1 1}

# Phase assignment: C2a loads OTA1 on phase 1 only
test phase-c2a {doubling Cint2 moves OTA1's phase-1 time constant and leaves phase 2 alone} {
    set a [capopt::taus $in $char ss_hot 10e-6 10e-6 400e-15 200e-15 0 0]
    set b [capopt::taus $in $char ss_hot 10e-6 10e-6 400e-15 400e-15 0 0]
    list [near [dict get $b tau11] 2.0e-9 1e-9] [near [dict get $b tau12] [dict get $a tau12] 1e-12]
} {1 1}

test phase-cs1 {Cs1 lowers OTA1's feedback factor on phase 2 only} {
    set t [capopt::taus $in $char ss_hot 10e-6 10e-6 400e-15 200e-15 0 0]
    list [near [dict get $t beta11] 1.0 1e-9] [near [dict get $t beta12] 0.8 1e-9]
} {1 1}

# A factor of 2 in gm or in the load must show in tau
test factor-gm {twice the current halves every time constant} {
    set a [capopt::taus $in $char ss_hot 10e-6 10e-6 400e-15 200e-15 0 0]
    set b [capopt::taus $in $char ss_hot 20e-6 20e-6 400e-15 200e-15 0 0]
    list [near [dict get $b tau12] [expr {[dict get $a tau12]/2}] 1e-9] [near [dict get $b tau22] [expr {[dict get $a tau22]/2}] 1e-9]
} {1 1}

test factor-beta {tau equals load over beta times gm} {
    set t [capopt::taus $in $char ss_hot 10e-6 10e-6 400e-15 200e-15 0 0]
    near [dict get $t tau22] [expr {[dict get $t load22]/([dict get $t beta22]*100e-6)}] 1e-9
} 1

# The worst of each phase, in both orders
test worst-order-1 {OTA2 slower: phase 2 worst is OTA2's} {
    set v [capopt::judge $in $char 10e-6 10e-6 400e-15 200e-15 0 0]
    near [dict get $v phase2] [expr {3.25/3.0}] 1e-9
} 1

test worst-order-2 {OTA1 slower: phase 2 worst is OTA1's} {
    set v [capopt::judge $in $char 2e-6 40e-6 400e-15 200e-15 0 0]
    near [dict get $v phase2] [expr {5.0/2.0}] 1e-9
} 1

test crossover-bound {a light load breaks the crossover bound at ff_cold} {
    set light [dict replace $in ccmp 1e-15]
    set v [capopt::judge $light $char 10e-6 10e-6 400e-15 200e-15 0 0]
    expr {[dict get $v excess] > 0}
} 1

test crossover-load {the optimiser adds OTA2 load to hold the bound} {
    set light [dict replace $in ccmp 1e-15]
    lassign [capopt::size_caps $light $char 10e-6 10e-6] c1 c2 l1 l2 worst
    set v [capopt::judge $light $char 10e-6 10e-6 $c1 $c2 $l1 $l2]
    list [expr {$l2 > 10e-15}] [expr {[dict get $v excess] < 0.01}]
} {1 1}

# What the schematics build
test built-known {units, fingers and load capacitors read from the two schematics} {
    set b [capopt::read_built $in [file join $cases int1.sch] [file join $cases int2.sch]]
    list [dict get $b n1] [dict get $b nint1] [dict get $b nt1] [dict get $b n2] [dict get $b nt2] \
        [near [dict get $b cint1] 400e-15 1e-9] [near [dict get $b it1] 100e-6 1e-9] [near [dict get $b it2] 20e-6 1e-9] \
        [expr {[dict get $b cl1] == 0}] [near [dict get $b cl2] [expr {50e-15*10.15*5.15/(5.15*5.15)}] 1e-9]
} {2 8 40 1 8 1 1 1 1 1}

test built-missing-device {a schematic without its tail is an error} -body {
    set text [regsub -line {^.*name=M0 .*$} [slurp [file join $cases int2.sch]] ""]
    capopt::read_built $in [file join $cases int1.sch] [scratch int2_no_tail.sch $text]
} -returnCodes error -match glob -result {*has no device M0*}

test built-garbled-count {a finger count that is not a whole number is an error} -body {
    set text [string map {"W=80 nf=40" "W=80 nf=4.5"} [slurp [file join $cases int1.sch]]]
    capopt::read_built $in [scratch int1_garbled.sch $text] [file join $cases int2.sch]
} -returnCodes error -match glob -result {*M0 has nf=4.5*}

test built-ratio {a Cint1 that is not four times Cs1 is an error} -body {
    set text [string map {"W=5 L=5 MF=8" "W=5 L=5 MF=6"} [slurp [file join $cases int1.sch]]]
    capopt::read_built $in [scratch int1_ratio.sch $text] [file join $cases int2.sch]
} -returnCodes error -match glob -result {*Cint1 is not four times Cs1*}

test table-differ {the table names the items where the schematics differ from the chosen values} {
    set out [file join [::tcltest::temporaryDirectory] table_differ.md]
    exec tclsh [file join $root scripts capopt_run.tcl] [file join $cases inputs.txt] [file join $cases char.txt] \
        [file join $cases int1.sch] [file join $cases int2.sch] $out
    set text [slurp $out]
    list [regexp {\| OTA1 tail \| 4 fingers, 10.0 uA \| 40 fingers, 100.0 uA \|} $text] \
        [regexp {differ from the chosen values in: OTA2 load capacitor, OTA1 tail} $text]
} {1 1}

# Broken inputs must fail
test missing-key {a missing key is an error} -body {
    set text [regsub -line {^tau2_target.*$} [slurp [file join $cases inputs.txt]] ""]
    capopt::read_inputs [scratch missing.txt $text]
} -returnCodes error -match glob -result {*'tau2_target' is missing*}

test garbled-number {a value that is not a number is an error} -body {
    set text [regsub -line {^ccm 0$} [slurp [file join $cases inputs.txt]] "ccm 0..5"]
    capopt::read_inputs [scratch garbled.txt $text]
} -returnCodes error -match glob -result {*is not a number*}

test unknown-key {an unknown key is an error} -body {
    capopt::read_inputs [scratch unknown.txt "[slurp [file join $cases inputs.txt]]\nccmp_extra 3\n"]
} -returnCodes error -match glob -result {*unknown name*}

test missing-block {a characterisation without ff_cold OTA2 is an error} -body {
    set text [slurp [file join $cases char.txt]]
    set text [string range $text 0 [expr {[string first "corner ff_cold ota 2" $text] - 1}]]
    capopt::read_char [scratch char_short.txt $text]
} -returnCodes error -match glob -result {*no block for ff_cold OTA 2*}

test missing-file {a missing file is an error} -body {
    capopt::read_inputs [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test run-fails {the generator exits non-zero on a broken input} {
    set out [file join [::tcltest::temporaryDirectory] table.md]
    set code [catch {exec tclsh [file join $root scripts capopt_run.tcl] [scratch broken.txt "unit_cap fifty\n"] \
        [file join $cases char.txt] [file join $cases int1.sch] [file join $cases int2.sch] $out} message]
    list $code [file exists $out]
} {1 0}

# The characterisation collector
source [file join $root scripts ota_char_collect.tcl]

test collect-known {the collector writes the run logs' figures in the optimiser's form} {
    set out [file join [::tcltest::temporaryDirectory] char_out.txt]
    collect [file join $root tests cases ota_char] $out
    set char [capopt::read_char $out]
    list [near [dict get $char ss_hot 2 it] 21e-6 1e-9] [near [dict get $char ff_cold 1 gm] 150.5e-6 1e-9] \
        [near [dict get $char ss_hot 2 p2] 351e6 1e-9]
} {1 1 1}

test collect-missing {a missing run log is an error} -body {
    collect [file join $root tests cases no_such_run] [file join [::tcltest::temporaryDirectory] x.txt]
} -returnCodes error -match glob -result {*no run log*}

test collect-garbled {a figure that is not a number is an error} -body {
    set run [file join [::tcltest::temporaryDirectory] garbled_run]
    foreach corner {ss_hot ff_cold} {
        file mkdir [file join $run ota_char $corner]
        set text [slurp [file join $root tests cases ota_char ota_char $corner run.log]]
        scratch garbled_run/ota_char/$corner/run.log [string map {"gm1_us = 150.5" "gm1_us = nan"} $text]
    }
    collect $run [file join [::tcltest::temporaryDirectory] y.txt]
} -returnCodes error -match glob -result {*is not a number*}

file delete -force [::tcltest::temporaryDirectory]
cleanupTests
