# Icarus set-up shared by the controller's benches

package require fileutil

namespace eval icarus {
    variable bench ""
    variable scratch ""
}

# Report a run that could not be made, remove a temporary work folder and exit non-zero
proc icarus::stop {message} {
    variable bench
    variable scratch
    puts "$bench: $message"
    if {$scratch ne ""} { file delete -force $scratch }
    exit 1
}

# Remove the temporary work folder, if one was made
proc icarus::finish {} {
    variable scratch
    if {$scratch ne ""} { file delete -force $scratch }
}

# Check the tools and sources, and compile the testbench; return the image
proc icarus::compile {name top sources} {
    variable bench $name
    variable scratch

    # check the tools: Icarus Verilog 13 or later
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { stop "$tool is not on PATH" }
        catch {exec $tool -V 2>@1} version
        if {![regexp {Icarus Verilog [a-z ]*version (\d+)\.\d+[^\n]*} $version line major] || $major < 13} {
            stop "$tool is not Icarus Verilog 13 or later: [lindex [split $version \n] 0]"
        }
        puts "$tool: $line"
    }

    # check the sources
    foreach source $sources {
        if {![file readable $source]} { stop "no $source" }
    }

    # pick the work folder
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join [fileutil::tempdir] ${name}_[pid]]
        set scratch $work
    }
    file mkdir $work
    set image [file join $work $name.vvp]

    # compile
    puts "compiling $top into $work"
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources 2>@1} message]} {
        puts $message
        stop "iverilog failed"
    }
    if {$message ne ""} { puts $message }
    if {![file exists $image]} { stop "iverilog wrote no $image" }
    return $image
}
