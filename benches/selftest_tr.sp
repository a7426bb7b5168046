caudsm self-test path on transistors: the controller shorts a +0.30 V differential input

* start request from phase 2 of cycle 11 for one period
.param vin_diff=0.30 tclk0=0 ten=100n trst=50n tstart=843.75n
.include selftest_fixture.spice

* Take the density deck's step control, with the trapezoidal rule damped
* Undamped, its ringing at 3 ns steps flipped the SR latch late in a phase at tt, and dout then
* disagreed with the controller's count. xmu=0.4 costs no CPU time.
.tran 1n 11.6u 0 3n
.options klu chgtol=1e-13 trtol=14 xmu=0.4

.control
set num_threads=1

* XSPICE devices cut trtol to 1, which would change the step control against the density deck:
* set it back.
set xtrtol=14

* compile the controller with the bench's window
shell rm -f selftest_cosim.vvp
shell iverilog -g2012 -s selftest_cosim -o selftest_cosim.vvp $ROOT/benches/selftest_cosim.sv $ROOT/rtl/caudsm_selftest.sv

save v(dout) v(en) v(st_short) v(st_sdo)
run

* Cycle k starts at the k-th clock rise after en, and the reset holds cycles 0 to 11. The
* controller takes st_start at rise 12 (its cycle 0), counts the decisions of cycles 44 to 171,
* and shifts its frame out in cycles 172 to 183.
let period = 62.5e-9
let t0 = 2*period
let vhigh = v(en)[length(v(en))-1]
let low = 0.2*vhigh
let high = 0.8*vhigh
let errors = 0

* read dout 25 ns into each counted cycle
let dout_ones = 0
let k = 44
while k lt 172
  let ts = t0 + k*period + 25e-9
  meas tran dk find v(dout) at=$&ts
  if dk gt 0.5*vhigh
    let dout_ones = dout_ones + 1
  end
  let k = k + 1
end

* st_short: low before the start, high from the fall of cycle 12 to the fall of cycle 172
let k = 12
while k lt 174
  let ts = t0 + k*period + 10e-9
  let tf = ts + 0.5*period
  meas tran short_rise find v(st_short) at=$&ts
  meas tran short_fall find v(st_short) at=$&tf
  let want_rise = (k gt 12) and (k lt 173)
  let want_fall = k lt 172
  let errors = errors + ((want_rise and (short_rise lt high)) or ((not want_rise) and (short_rise gt low)))
  let errors = errors + ((want_fall and (short_fall lt high)) or ((not want_fall) and (short_fall gt low)))
  let k = k + 1
end
echo "st_short checked over cycles 12 to 173"

* take the frame from st_sdo at the falling edges: nothing before it, a start bit, 11 bits
let count = 0
let k = 171
while k lt 184
  let tf = t0 + k*period + 0.5*period + 0.1e-9
  meas tran sdo find v(st_sdo) at=$&tf
  let level = sdo gt 0.5*vhigh
  let errors = errors + ((sdo gt low) and (sdo lt high))
  if k eq 171
    let errors = errors + level
  end
  if k eq 172
    let errors = errors + (1 - level)
  end
  if k gt 172
    let count = 2*count + level
  end
  let k = k + 1
end

* the controller's count must equal the ones read from dout
let errors = errors + (count ne dout_ones)

let ones_density = count/128
echo "count = $&count"
echo "dout_ones = $&dout_ones"
echo "frame_errors = $&errors"
echo "ones_density = $&ones_density"
.endc
.end
