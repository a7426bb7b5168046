# Datasheet plots from the plot_data runs, drawn by gnuplot

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN_FOLDER OUTPUT_FOLDER"
    exit 2
}
lassign $argv runs output
set corners {tt ss_hot ss_cold ff_cold}

proc read_figure {folder name} {
    set channel [open [file join $folder command.log]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "no $name in $folder/command.log"
    }
    return $value
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script 2>@1} message]} { error "gnuplot: $message" }
}

# Check that every corner ran
foreach corner $corners {
    set folder($corner) [file join $runs $corner]
    foreach file {command.log spectrum_circuit.txt spectrum_ideal.txt settle_pos.txt settle_neg.txt loop_gain.txt} {
        if {![file readable [file join $folder($corner) $file]]} {
            error "$corner: no $file in $folder($corner)"
        }
    }
}
set terminal "set terminal pngcairo noenhanced size 720,420 font 'DejaVu Sans,10'"

# Model spectrum at the corner with the lowest SNDR, the ideal loop beside it
set worst ""
foreach corner $corners {
    set sndr($corner) [read_figure $folder($corner) sndr_db]
    if {$worst eq "" || $sndr($corner) < $sndr($worst)} { set worst $corner }
}
puts "plots: model spectrum at $worst ($sndr($worst) dB)"
gnuplot "$terminal
set output '[file join $output model_spectrum.png]'
set logscale x
set xrange \[1e3:8e6\]
set format x '%.0s%c'
set yrange \[-140:0\]
set xlabel 'frequency (Hz)'
set ylabel 'level (dBFS)'
set grid
set arrow from 250e3, graph 0 to 250e3, graph 1 nohead dt 2
set label '250 kHz' at 260e3, -10
set key bottom right
set title 'Model output, -6 dBFS tone at 62.0 kHz, 2^15-point Hann FFT'
plot '[file join $folder($worst) spectrum_ideal.txt]' using 1:2 with lines lc rgb '#999999' title 'ideal loop', \\
     '[file join $folder($worst) spectrum_circuit.txt]' using 1:2 with lines lc rgb '#1f4e9c' title 'model at $worst ([format %.1f $sndr($worst)] dB SNDR)'
"

# int1 settling error on the loop's largest step after the reset, the worse sign at every corner
set plots {}
foreach corner $corners {
    set sign pos
    if {[read_figure $folder($corner) settle_error_neg_pct] > [read_figure $folder($corner) settle_error_pos_pct]} { set sign neg }
    set final [read_figure $folder($corner) settle_end_${sign}_v]
    set step [read_figure $folder($corner) settle_step_${sign}_v]
    set start [read_figure $folder($corner) settle_start_${sign}_s]
    set vin [expr {$sign eq "pos" ? "+0.855" : "-0.855"}]
    lappend plots "'[file join $folder($corner) settle_$sign.txt]' using ((\$1 - $start)*1e9):(100*abs(\$2 - $final)/abs($step)) with lines title '$corner, $vin V'"
}
puts "plots: int1 settling"
gnuplot "$terminal
set output '[file join $output int1_settling.png]'
set logscale y
set xrange \[0:28\]
set yrange \[1e-4:200\]
set xlabel 'time from phase start (ns)'
set ylabel 'error (% of step)'
set grid
set arrow from graph 0, first 0.2 to graph 1, first 0.2 nohead dt 2
set arrow from 25, graph 0 to 25, graph 1 nohead dt 2
set title \"int1 extracted, the loop's largest step after the reset, worse sign\"
plot [join $plots {, }]
"

# OTA1 loop gain beta A (solid) and phase (dashed) in phase 2, every corner, with the crossover
# and phase margin that the loop-gain bench measured marked on each curve
set plots {}
set marks {}
set colour 0
foreach corner $corners {
    set file [file join $folder($corner) loop_gain.txt]
    set ugf_hz [expr {[read_figure $folder($corner) loop_ugf_mhz] * 1e6}]
    set pm [read_figure $folder($corner) loop_pm_deg]
    incr colour
    lappend plots "'$file' using 1:2 axes x1y1 with lines lc $colour title '$corner, PM [format %.1f $pm] deg at [format %.0f [expr {$ugf_hz/1e6}]] MHz'"
    lappend plots "'$file' using 3:4 axes x1y2 with lines lc $colour dt 2 notitle"
    lappend marks "set object circle at $ugf_hz, 0 size screen 0.006 fc lt $colour fs solid"
    lappend marks "set arrow from first $ugf_hz, second [expr {$pm - 180}] to first $ugf_hz, second -180 lc $colour lw 2 nohead"
}
puts "plots: OTA1 loop gain"
gnuplot "$terminal
set output '[file join $output ota1_loop_gain.png]'
set logscale x
set xrange \[1e3:10e9\]
set format x '%.0s%c'
set yrange \[-40:80\]
set y2range \[-200:0\]
set y2tics
set xlabel 'frequency (Hz)'
set ylabel 'loop gain beta A (dB)'
set y2label 'phase of beta A (deg)'
set grid
set arrow from graph 0, second -180 to graph 1, second -180 nohead dt 3 lc rgb '#999999'
[join $marks \n]
set key bottom left
set title 'OTA1 differential loop gain beta A (solid) and phase (dashed), integrating phase, int1 extracted'
plot [join $plots {, }]
"
puts "plots: written to $output"
