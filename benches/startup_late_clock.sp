caudsm start-up with the clock starting 0.5 us after enable
.param vin_diff=0.45 tclk0=700n ten=200n st_level=0
.include top_fixture.spice

.tran 1n 2.25u
.options klu

.control
set num_threads=1
save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcmi) v(xdut.vbp) v(xdut.vbn) v(xdut.vbcm)
run

* output CM against vcmi from 1 us to 2 us after en, settled at each phase end
let cm1 = (v(xdut.y1p) + v(xdut.y1n))/2 - v(vcmi)
let cm2 = (v(xdut.y2p) + v(xdut.y2n))/2 - v(vcmi)
let worst1 = 0
let worst2 = 0

* the output is read at the end of each phase, 1 ns before the clock edge that ends it; clock
* edges come every 31.25 ns from 700e-9
let m = ceil((1.2e-6 - 700e-9)/31.25e-9)
while m*31.25e-9 + 700e-9 < 2.2e-6
  let ts = 700e-9 + m*31.25e-9 - 1e-9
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

* bias lines against their final values, 0.5 us after en
meas tran vbp_end find v(xdut.vbp) at=2.2u
meas tran vbp_05 find v(xdut.vbp) at=0.7u
meas tran vbn_end find v(xdut.vbn) at=2.2u
meas tran vbn_05 find v(xdut.vbn) at=0.7u
let bias_err_pct = 100*max(abs(vbp_05 - vbp_end)/vbp_end, abs(vbn_05 - vbn_end)/vbn_end)
let int1_cm_err_mv = worst1*1e3
let int2_cm_err_mv = worst2*1e3
echo "int1_cm_err_mv = $&int1_cm_err_mv"
echo "int2_cm_err_mv = $&int2_cm_err_mv"
echo "bias_err_pct = $&bias_err_pct"
.endc
.end
