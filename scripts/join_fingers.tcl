# Join the parallel fingers of an extracted netlist

namespace eval join_fingers {}

# Read a SPICE file as logical lines, continuations joined
proc join_fingers::read_lines {path} {
    if {[catch {open $path} channel]} { error "join_fingers: cannot read $path" }
    set text [read $channel]
    close $channel
    set lines {}
    foreach raw [split $text \n] {
        if {[string match "+*" $raw]} {
            if {$lines eq ""} { error "join_fingers: $path starts with a continuation line" }
            lset lines end "[lindex $lines end] [string trimleft [string range $raw 1 end]]"
        } else {
            lappend lines $raw
        }
    }
    return $lines
}

# Split a MOS line into name, pins, model and parameters; "" for any other line
proc join_fingers::parse_mos {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]
            || ![regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
        return ""
    }
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $word -> key value] || ![string is double -strict $value]} {
            error "join_fingers: unreadable parameter '$word' in '$line'"
        }
        dict set params $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} { error "join_fingers: no $key in '$line'" }
    }
    foreach key [dict keys $params] {
        if {$key ni {w l ad as pd ps}} { error "join_fingers: parameter $key in '$line' is not joined" }
    }
    return [list [lindex $words 0] [lrange $words 1 4] [lindex $words 5] $params]
}

# Fingers with the same gate, body, model and size whose drain and source are the same pair of
# nets (either way round) become one device of m fingers. Each finger's drain and source areas
# are summed on their own nets and shared out again per finger, and mult = m keeps the kit's
# mismatch sigma at that of the whole width.
proc join_fingers::merge {lines} {
    set order {}
    set groups [dict create]
    set out {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            if {$inside} { error "join_fingers: nested .subckt" }
            set inside 1
            set order {}
            set groups [dict create]
            lappend out $line
            continue
        }
        if {[regexp -nocase {^\s*\.ends\y} $line]} {
            if {!$inside} { error "join_fingers: .ends without .subckt" }
            foreach key $order { lappend out [emit [dict get $groups $key]] }
            set inside 0
            lappend out $line
            continue
        }
        set device [expr {$inside ? [parse_mos $line] : ""}]
        if {$device eq ""} {
            lappend out $line
            continue
        }
        lassign $device name pins model params
        lassign $pins drain gate source body
        set key [list [lsort [list $drain $source]] $gate $body $model [dict get $params w] [dict get $params l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create line $line name $name drain $drain gate $gate \
                source $source body $body model $model w [dict get $params w] l [dict get $params l] \
                count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set group [dict get $groups $key]
        if {$drain eq [dict get $group drain]} {
            set pairs {ad ad as as pd pd ps ps}
        } else {
            set pairs {ad as as ad pd ps ps pd}
        }
        foreach {into from} $pairs {
            dict set group $into [expr {[dict get $group $into] + [dict get $params $from]}]
        }
        dict incr group count
        dict set groups $key $group
    }
    if {$inside} { error "join_fingers: .subckt without .ends" }
    return $out
}

proc join_fingers::emit {group} {
    dict with group {
        if {$count == 1} { return $line }
        return [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%s l=%s m=%d mult=%d" \
            $name $drain $gate $source $body $model \
            [expr {$ad/$count}] [expr {$pd/$count}] [expr {$as/$count}] [expr {$ps/$count}] $w $l $count $count]
    }
}

proc join_fingers::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh scripts/join_fingers.tcl EXTRACTED.spice JOINED.spice"
        exit 2
    }
    lassign $arguments source target
    set lines [read_lines $source]
    set before [llength [lmap line $lines {expr {[parse_mos $line] eq "" ? [continue] : 1}}]]
    set joined [merge $lines]
    set after [llength [lsearch -all -regexp $joined {^[Xx]\S*(\s+\S+){4}\s+sky130_fd_pr__[np]fet_}]]
    if {$before == 0} { error "join_fingers: $source holds no MOS device" }
    set channel [open $target w]
    puts $channel "* [file tail $source] with its parallel fingers joined, written by scripts/join_fingers.tcl"
    puts $channel [::join $joined \n]
    close $channel
    puts "join_fingers: $before transistors into $after in $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    join_fingers::main $argv
}
