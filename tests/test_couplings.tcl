# Coupling-symmetry tests

source [file join [file dirname [info script]] helpers.tcl]
start_suite couplings

set script [file join $root scripts couplings.tcl]

# Write a netlist that names every net the check reads, then the given lines
proc netlist {name lines {nets {}}} {
    set ports {p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb
        tpp tpn vgp vgn y1p y1n oap oan cs1bp cs1bn cap can cbp cbn vssa}
    set ports [lmap net $ports {expr {$net in $nets ? [continue] : $net}}]
    scratch $name ".subckt caudsm_int1 [join $ports]\n[join $lines \n]\n.ends caudsm_int1\n"
}

proc run {path} {
    global script
    exec tclsh $script $path 2>@1
}

proc figure {output name} {
    regexp -line "^$name = (\\S+)\$" $output -> value
    return $value
}

test couplings-1 {a balanced netlist gives zero on both figures} -body {
    set output [run [netlist balanced.spice {
        {C1 p1 tpp 0.2f} {C2 tpn p1 0.2f} {C3 tpp vssa 3f} {C4 vssa tpn 3e-15}
    }]]
    list [figure $output clock_coupling_mismatch_ff] [figure $output pair_vssa_mismatch_ff]
} -result {0.0000 0.0000}

test couplings-2 {the worst clock is found over both pairs, with capacitors summed} -body {
    set output [run [netlist clocks.spice {
        {C1 p2b tpp 0.10f} {C2 p2b tpn 0.06f} {C3 tpn p2b 0.01f}
        {C4 rstb vgp 0.30f} {C5 vgn rstb 0.25f}
    }]]
    list [figure $output clock_coupling_mismatch_ff] [regexp -line {^clock p2b +tpp 0.1000 tpn 0.0700} $output]
} -result {0.0500 1}

test couplings-3 {scale suffixes are read and the worst pair is reported} -body {
    set output [run [netlist pairs.spice {
        {C1 y1p vssa 39.4f} {C2 vssa y1n 36500a} {C3 cs1bp vssa 0.025p} {C4 cs1bn vssa 25e-15}
    }]]
    list [figure $output pair_vssa_mismatch_ff] [regexp -line {^pair y1p +y1n +to vssa 39.400 and 36.500 fF} $output]
} -result {2.9000 1}

test couplings-4 {inner pairs are compared when they appear} -body {
    set output [run [netlist inner.spice {{C1 fa vssa 4f} {C2 fb vssa 1f}}]]
    list [figure $output pair_vssa_mismatch_ff] [regexp -line {^pair na} $output]
} -result {3.0000 0}

test couplings-5 {another subcircuit's capacitors are left out} -body {
    set path [netlist scoped.spice {{C1 p1 tpp 1f}}]
    set channel [open $path a]
    puts $channel ".subckt other p1 tpn\nC9 p1 tpn 5f\n.ends other"
    close $channel
    figure [run $path] clock_coupling_mismatch_ff
} -result {1.0000}

test couplings-6 {a missing netlist or a missing net fails} -body {
    list [catch {run [file join [::tcltest::temporaryDirectory] none.spice]} one] \
         [catch {run [netlist missing.spice {} {vgn}]} two] \
         [string match "*no netlist*" $one] [string match "*no net vgn*" $two]
} -result {1 1 1 1}

test couplings-7 {the netlist comes from SIGNOFF_NETLIST when none is given} -body {
    set ::env(SIGNOFF_NETLIST) [netlist signoff.spice {{C1 p1 vgp 0.02f}}]
    set output [exec tclsh $script 2>@1]
    unset ::env(SIGNOFF_NETLIST)
    figure $output clock_coupling_mismatch_ff
} -result {0.0200}

file delete -force [::tcltest::temporaryDirectory]
cleanupTests
