# Finger-joining tests

source [file join [file dirname [info script]] helpers.tcl]
start_suite join

set script [file join $root scripts join_fingers.tcl]
source $script

# Device lines of a joined netlist, by name
proc devices {lines} {
    set found [dict create]
    foreach line $lines {
        if {[regexp {^(X\S+)\s+(.*)$} $line -> name rest]} { dict set found $name $rest }
    }
    return $found
}

# Two fingers of one device, the second drawn the other way round, and a lone switch
set netlist {.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=4.2 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.1 ps=1.0 w=2 l=0.5
Cw0 a b 1e-15
X2 a vdd b vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=4 l=0.15
.ends cell}

test join-1 {fingers the other way round add their areas to the right nets} -body {
    set joined [devices [join_fingers::merge [split $netlist \n]]]
    dict get $joined X0
} -result {a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.4 ps=3.1 w=2 l=0.5 m=2 mult=2}

test join-2 {the same fingers in the other order give the mirrored device} -body {
    set lines [split $netlist \n]
    set swapped [list [lindex $lines 0] [lindex $lines 2] [lindex $lines 1] {*}[lrange $lines 3 end]]
    dict get [devices [join_fingers::merge $swapped]] X1
} -result {b g a vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.1 as=0.2 ps=1.8 w=2 l=0.5 m=2 mult=2}

test join-3 {a lone device and the wiring capacitors pass unchanged} -body {
    set joined [join_fingers::merge [split $netlist \n]]
    list [expr {"X2 a vdd b vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=4 l=0.15" in $joined}] \
         [expr {"Cw0 a b 1e-15" in $joined}] [llength [dict keys [devices $joined]]]
} -result {1 1 2}

test join-4 {fingers of another width, length, gate or body stay apart} -body {
    set text {.subckt cell a b g h vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=1
X3 a h b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5
X4 a g b a sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5
X5 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=2 l=0.5
.ends cell}
    llength [dict keys [devices [join_fingers::merge [split $text \n]]]]
} -result 6

test join-5 {three fingers give m and mult of three and the mean area} -body {
    set text {.subckt cell a b g vss
X7 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=1 as=0.6 ps=2 w=1 l=0.15
X8 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=2 as=0.3 ps=1 w=1 l=0.15
X9 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=1 as=0.6 ps=2 w=1 l=0.15
.ends cell}
    dict get [devices [join_fingers::merge [split $text \n]]] X7
} -result {a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=1 as=0.6 ps=2 w=1 l=0.15 m=3 mult=3}

test join-6 {a garbled parameter fails} -body {
    join_fingers::merge [split {.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=x as=0.6 ps=2 w=1 l=0.15
.ends cell} \n]
} -returnCodes error -match glob -result {*unreadable parameter 'pd=x'*}

test join-7 {a missing or unknown parameter fails} -body {
    list [catch {join_fingers::merge [split ".subckt c a g vss\nX0 a g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 w=1 l=1\n.ends" \n]} one] \
         [catch {join_fingers::merge [split ".subckt c a g vss\nX0 a g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 nf=2\n.ends" \n]} two] \
         [string match "*no ps*" $one] [string match "*nf*not joined*" $two]
} -result {1 1 1 1}

test join-8 {a netlist cut short fails} -body {
    join_fingers::merge [split ".subckt cell a g vss\nX0 a g a vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1" \n]
} -returnCodes error -match glob -result {*without .ends*}

test join-9 {a file with no transistor fails, a joined file says how it was made} -body {
    set empty [scratch empty.spice ".subckt cell a b\nC0 a b 1f\n.ends cell\n"]
    set good [scratch good.spice "$netlist\n"]
    set out [file join [::tcltest::temporaryDirectory] joined.spice]
    set first [catch {exec tclsh $script $empty $out 2>@1} message]
    set second [catch {exec tclsh $script $good $out 2>@1} report]
    list $first [string match "*no MOS device*" $message] $second $report \
         [string match "* written by scripts/join_fingers.tcl" [lindex [split [slurp $out] \n] 0]]
} -result [list 1 1 0 "join_fingers: 3 transistors into 2 in [file join [::tcltest::temporaryDirectory] joined.spice]" 1]

test join-10 {continuation lines are read as one line} -body {
    set text ".subckt cell a b g vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1\n+ as=0.6 ps=2 w=1 l=0.15\n.ends cell"
    dict get [devices [join_fingers::merge [join_fingers::read_lines [scratch cont.spice $text]]]] X0
} -result {a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=1 as=0.6 ps=2 w=1 l=0.15}

file delete -force [::tcltest::temporaryDirectory]
cleanupTests
