caudsm clock and decision timing: non-overlap, early-phase lead, clock to dout
.param vin_diff=0.45 tclk0=0 ten=10n st_level=0
.include top_fixture.spice

.tran 0.5n 1.6u
.options klu

.control
set num_threads=1
save v(supply) v(clk) v(dout) v(xdut.p1) v(xdut.p2) v(xdut.p1e) v(xdut.p2e)
run

* cycles 14 to 23 run after the common-mode reset; the clock rises at k times 62.5 ns
let half = 0.5*v(supply)[0]
let no12 = 1
let no21 = 1
let lead1 = 1
let lead2 = 1
let c2d = 0
let k = 14
while k < 24
  let tr = k*62.5e-9
  let tf = tr + 31.25e-9
  let tn = tr + 62.5e-9

  * phase 1 ends, phase 2 starts
  meas tran p1_fall when v(xdut.p1)=$&half fall=1 from=$&tf
  meas tran p1e_fall when v(xdut.p1e)=$&half fall=1 from=$&tf
  meas tran p2_rise when v(xdut.p2)=$&half rise=1 from=$&tf
  meas tran p2e_rise when v(xdut.p2e)=$&half rise=1 from=$&tf
  let no12 = min(no12, min(p2_rise, p2e_rise) - p1_fall)
  let lead1 = min(lead1, p1_fall - p1e_fall)

  * phase 2 ends, phase 1 starts
  meas tran p2_fall when v(xdut.p2)=$&half fall=1 from=$&tr
  meas tran p2e_fall when v(xdut.p2e)=$&half fall=1 from=$&tr
  meas tran p1_rise when v(xdut.p1)=$&half rise=1 from=$&tr
  meas tran p1e_rise when v(xdut.p1e)=$&half rise=1 from=$&tr
  let no21 = min(no21, min(p1_rise, p1e_rise) - p2_fall)
  let lead2 = min(lead2, p2_fall - p2e_fall)

  * dout moves only when the decision changes
  let tb = tr - 1e-9
  let tw = tr + 20e-9
  meas tran d_before find v(dout) at=$&tb
  meas tran d_after find v(dout) at=$&tw
  if abs(d_after - d_before) > half
    meas tran dcross when v(dout)=$&half cross=1 from=$&tr to=$&tw
    let c2d = max(c2d, dcross - tr)
  end
  let k = k + 1
end
let nonoverlap_12_ns = no12*1e9
let nonoverlap_21_ns = no21*1e9
let lead1_ns = lead1*1e9
let lead2_ns = lead2*1e9
let clk_to_dout_ns = c2d*1e9
echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
echo "lead1_ns = $&lead1_ns"
echo "lead2_ns = $&lead2_ns"
echo "clk_to_dout_ns = $&clk_to_dout_ns"
.endc
.end
