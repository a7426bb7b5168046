caudsm ones density with +0.45 V differential DC input
.param vin_diff=0.45 tclk0=0 ten=100n st_level=0
.include top_fixture.spice

* Allow 3 ns steps between the clock edges, a charge tolerance of 0.1 pC and a truncation
* tolerance of 14, which take half the CPU time of ngspice's defaults with 1 ns steps. The count
* over the window is only reproducible to about one decision under any change of the step
* sequence: a print step of 0.99 ns in place of 1 ns moves it by one at tt (design notes).
.tran 1n 10.2u 0 3n
.options klu chgtol=1e-13 trtol=14

.control
set num_threads=1
save v(dout) v(en)
run

* cycle k starts at the k-th clock rise after en; dout is read 25 ns into it
let t0 = 2*62.5e-9
let ones = 0
let k = 32
while k < 160
  let ts = t0 + k*62.5e-9 + 25e-9
  meas tran dk find v(dout) at=$&ts
  if dk > 0.5*v(en)[length(v(en))-1]
    let ones = ones + 1
  end
  let k = k + 1
end
let ones_density = ones/128
echo "ones_count = $&ones"
echo "ones_density = $&ones_density"
.endc
.end
