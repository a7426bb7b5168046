# caudsm model against the transistors: ones density at +0.30 V

source [file join [file dirname [info script]] blocks.tcl]

set vin 0.30
set first 32
set cycles 128

# block parameters of this corner
set params [blocks::parameters]
dict for {key value} $params { puts "$key = $value" }

# model over the transistor bench's window
dict set params vin $vin
dict set params first $first
dict set params cycles $cycles
set output [blocks::run_model model/tb_density.sv $params]
if {![regexp {ones_density = ([0-9.]+)} $output -> model_density]} {
    error "model gave no density: $output"
}

# run the transistors on the density row's deck, step control and window
set figures [blocks::simulate benches/dc_density.sp agree_density {ones_density ones_count} \
    [list ".param vin_diff=0.45" ".param vin_diff=$vin"]]
set transistor_density [dict get $figures ones_density]

puts "model_density = $model_density"
puts "transistor_density = $transistor_density"
puts "density_error = [expr {abs($model_density - $transistor_density)}]"
