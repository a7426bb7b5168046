# Helpers shared by the script tests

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
