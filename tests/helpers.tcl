# Helpers shared by the script tests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]

# Give the suite its own temporary folder
proc start_suite {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    configure -verbose {pass error} -tmpdir [file join $base ${name}_tests_[pid]]
    file mkdir [::tcltest::temporaryDirectory]
}

# Write a file in the tests' temporary folder and return its path
proc scratch {name text} {
    set path [file join [::tcltest::temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Read a whole file
proc slurp {path} { set channel [open $path]; set text [read $channel]; close $channel; return $text }
