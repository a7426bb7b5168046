caudsm start-up: enable with the clock running, integrator output common mode
.param vin_diff=0.45 tclk0=0 ten=200n st_level=0
.include top_fixture.spice

.tran 1n 2.25u
.options klu

.control
set num_threads=1
save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcmi) v(clk)
run

* output CM against vcmi from 1 us to 2 us after en, settled at each phase end, and its raw peak,
* which includes the switching transients
let cm1 = (v(xdut.y1p) + v(xdut.y1n))/2 - v(vcmi)
let cm2 = (v(xdut.y2p) + v(xdut.y2n))/2 - v(vcmi)
let worst1 = 0
let worst2 = 0

* the output is read at the end of each phase, 1 ns before the clock edge that ends it; clock
* edges come every 31.25 ns
let m = ceil(1.2e-6/31.25e-9)
while m*31.25e-9 < 2.2e-6
  let ts = m*31.25e-9 - 1e-9
  meas tran c1 find cm1 at=$&ts
  meas tran c2 find cm2 at=$&ts
  if abs(c1) > worst1
    let worst1 = abs(c1)
  end
  if abs(c2) > worst2
    let worst2 = abs(c2)
  end
  let m = m + 1
end
let acm1 = abs(cm1)
let acm2 = abs(cm2)
meas tran peak1 max acm1 from=1.2u to=2.2u
meas tran peak2 max acm2 from=1.2u to=2.2u
let int1_cm_err_mv = worst1*1e3
let int2_cm_err_mv = worst2*1e3
let int1_cm_peak_mv = peak1*1e3
let int2_cm_peak_mv = peak2*1e3
echo "int1_cm_err_mv = $&int1_cm_err_mv"
echo "int2_cm_err_mv = $&int2_cm_err_mv"
echo "int1_cm_peak_mv = $&int1_cm_peak_mv"
echo "int2_cm_peak_mv = $&int2_cm_peak_mv"
.endc
.end
