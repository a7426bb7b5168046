* integrator output CM against vcmi from 1 us to 2 us after en (en at 200 ns), read at the end of
* each phase, 1 ns before the clock edge that ends it; the deck sets clock_start, the first edge
.control
let cm1 = (v(xdut.y1p) + v(xdut.y1n))/2 - v(vcmi)
let cm2 = (v(xdut.y2p) + v(xdut.y2n))/2 - v(vcmi)
let worst1 = 0
let worst2 = 0
let sum1p1 = 0
let sum1p2 = 0
let sum2p1 = 0
let sum2p2 = 0
let count = 0
let m = ceil((1.2e-6 - $clock_start)/31.25e-9)
while m*31.25e-9 + $clock_start < 2.2e-6
  let ts = $clock_start + m*31.25e-9 - 1e-9
  meas tran c1 find cm1 at=$&ts
  meas tran c2 find cm2 at=$&ts
  if m - 2*floor(m/2) > 0.5
    let sum1p1 = sum1p1 + c1
    let sum2p1 = sum2p1 + c2
    let count = count + 1
  else
    let sum1p2 = sum1p2 + c1
    let sum2p2 = sum2p2 + c2
  end
  if abs(c1) > worst1
    let worst1 = abs(c1)
  end
  if abs(c2) > worst2
    let worst2 = abs(c2)
  end
  let m = m + 1
end

* the raw peak, which includes the switching transients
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

* mean error at the end of each phase apart (phase 1 while the clock is high), whose difference
* is the mismatch between the two CMFB capacitor pairs
let int1_cm_p1_mv = sum1p1/count*1e3
let int1_cm_p2_mv = sum1p2/count*1e3
let int2_cm_p1_mv = sum2p1/count*1e3
let int2_cm_p2_mv = sum2p2/count*1e3
echo "int1_cm_p1_mv = $&int1_cm_p1_mv"
echo "int1_cm_p2_mv = $&int1_cm_p2_mv"
echo "int2_cm_p1_mv = $&int2_cm_p1_mv"
echo "int2_cm_p2_mv = $&int2_cm_p2_mv"
echo "int1_cm_peak_mv = $&int1_cm_peak_mv"
echo "int2_cm_peak_mv = $&int2_cm_peak_mv"
.endc
