# Clock and pair couplings of the first integrator

namespace eval couplings {
    variable clocks {p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb}
    variable pairs {tpp tpn vgp vgn y1p y1n oap oan cs1bp cs1bn cap can cbp cbn}
    variable innerPairs {fa fb na nb}
    variable cell caudsm_int1
}

# Read a SPICE value with its scale suffix, in farads
proc couplings::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number suffix]} {
        error "couplings: unreadable value '$text'"
    }
    set scale 1.0
    if {$suffix ne ""} { set scale [dict get $scales [string tolower $suffix]] }
    return [expr {$number * $scale}]
}

# Read a netlist as logical lines, following includes
proc couplings::read_lines {path} {
    if {![file readable $path]} { error "couplings: no netlist at $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach raw [split $text \n] {
        if {[string match "+*" $raw] && $lines ne ""} {
            lset lines end "[lindex $lines end] [string range $raw 1 end]"
        } elseif {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $raw -> included]} {
            if {[file pathtype $included] eq "relative"} {
                set included [file join [file dirname $path] $included]
            }
            lappend lines {*}[read_lines $included]
        } else {
            lappend lines $raw
        }
    }
    return $lines
}

# Sum the capacitors between each pair of nets and list every net seen
# Only the integrator's own subcircuit is read when the file holds one.
proc couplings::collect {lines} {
    variable cell
    set inside [expr {[lsearch -regexp $lines "(?i)^\\s*\\.subckt\\s+$cell\\s"] < 0}]
    set sums [dict create]
    set nets [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq "" || [string match {[*$]*} [lindex $words 0]]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set inside 1
                foreach net [lrange $words 2 end] { dict set nets $net 1 }
            }
            continue
        }
        if {$first eq ".ends"} {
            if {[lindex $words 1] in [list $cell ""]} { set inside 0 }
            continue
        }
        if {!$inside || [string index $first 0] eq "."} continue
        switch -- [string index $first 0] {
            c {
                lassign [lrange $words 1 3] from to text
                dict set nets $from 1
                dict set nets $to 1
                if {$from eq $to} continue
                set key [lsort [list $from $to]]
                dict set sums $key [expr {[dict_get $sums $key] + [value $text]}]
            }
            x - m - r - d {
                foreach word [lrange $words 1 end] {
                    if {[string match *=* $word]} break
                    dict set nets $word 1
                }
            }
        }
    }
    return [list $sums $nets]
}

proc couplings::dict_get {sums key} {
    if {[dict exists $sums $key]} { return [dict get $sums $key] }
    return 0.0
}

# Capacitance between two nets in fF
proc couplings::between {sums from to} {
    return [expr {[dict_get $sums [lsort [list $from $to]]] * 1e15}]
}

# Work out every figure and return the report lines
proc couplings::report {lines} {
    variable clocks
    variable pairs
    variable innerPairs
    lassign [collect $lines] sums nets

    # Check the named nets
    set pairList $pairs
    foreach {net twin} $innerPairs {
        if {[dict exists $nets $net] || [dict exists $nets $twin]} { lappend pairList $net $twin }
    }
    set missing {}
    foreach net [list {*}$clocks {*}$pairList vssa] {
        if {![dict exists $nets $net]} { lappend missing $net }
    }
    if {$missing ne ""} { error "couplings: no net [join $missing {, }] in the netlist" }

    # Compare each clock's coupling to both halves
    set out {}
    set worstClock 0.0
    foreach clock $clocks {
        set values {}
        foreach {net twin} {tpp tpn vgp vgn} {
            set a [between $sums $clock $net]
            set b [between $sums $clock $twin]
            set worstClock [expr {max($worstClock, abs($a - $b))}]
            lappend values [format "%s %.4f %s %.4f" $net $a $twin $b]
        }
        lappend out [format "clock %-5s %s fF" $clock [join $values ", "]]
    }

    # Compare each pair's capacitance to vssa
    set worstPair 0.0
    foreach {net twin} $pairList {
        set a [between $sums $net vssa]
        set b [between $sums $twin vssa]
        set worstPair [expr {max($worstPair, abs($a - $b))}]
        lappend out [format "pair %-5s %-5s to vssa %.3f and %.3f fF, apart %.3f fF" $net $twin $a $b [expr {abs($a - $b)}]]
    }

    lappend out [format "clock_coupling_mismatch_ff = %.4f" $worstClock]
    lappend out [format "pair_vssa_mismatch_ff = %.4f" $worstPair]
    return $out
}

proc couplings::main {arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: tclsh scripts/couplings.tcl \[NETLIST\]"
        exit 2
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_NETLIST)]} {
        set path $::env(SIGNOFF_NETLIST)
    } else {
        puts stderr "couplings: give a netlist or set SIGNOFF_NETLIST"
        exit 2
    }
    puts "couplings: reading $path"
    if {[catch {report [read_lines $path]} result]} {
        puts stderr $result
        exit 1
    }
    puts [join $result \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    couplings::main $argv
}
