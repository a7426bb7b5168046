Input-referred offset: first integrator drift and comparator threshold
.include ../spice/caudsm_int1_wl.spice
.include fixture.spice

.param tclk=62.5n vin_diff=0

* int1 input shorted to vcm, 500 ohm a side
vinp_src inp_src 0 {0.9 + vin_diff/2}
rinp inp_src vinp 500
vinn_src inn_src 0 {0.9 - vin_diff/2}
rinn inn_src vinn 500

* clock and controls through 50 ohm
vclk_src clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50
ven_src en_src 0 pwl(0 0 10n 0 10.3n {vdd})
ren en_src en 50
vst st 0 0

* Run D as 1, 0, 0, 1 from cycle 12, the first after the reset, changing 5 ns into phase 1.
* Each pair of DAC steps cancels and y1 swings evenly about zero; plain 1, 0 keeps y1 on one
* side, where OTA1's finite-gain leak alone drifts it by 0.07 mV input-referred at tt.
vd_src d_src 0 pulse(0 {vdd} {3*tclk+5n} 0.2n 0.2n {2*tclk-0.2n} {4*tclk})
rd d_src d 50
vdb_src db_src 0 pulse({vdd} 0 {3*tclk+5n} 0.2n 0.2n {2*tclk-0.2n} {4*tclk})
rdb db_src db 50

xclk clk en st p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vddd vssd caudsm_clkgen
xbias ibias en vcmi vbp vbpc vbnc vbn vbcm vdda vssa caudsm_bias
xint1 vinp vinn vcm vcmi cs1bp cs1bn tpp tpn vgp vgn y1p y1n y1p y1n cmfb1 cm1ap cm1an cm1bp cm1bn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vdda vssa caudsm_int1_wl
xdac d db p2 p2b vrefp vrefn cs1bp cs1bn c2bp c2bn vddd vssd vdda vssa caudsm_dac

* int2's sampling capacitors load y1; its C2b stands on the second DAC pair
cy1p y1p vssa 110f
cy1n y1n vssa 110f
cc2bp c2bp vcm 53f
cc2bn c2bn vcm 53f

* comparator supplies, apart from the integrator's
vcmp_supply cmp_supply 0 {vdd}
rcmp_vdda cmp_supply cmp_vdda 1
rcmp_vddd cmp_supply cmp_vddd 1

* comparator clock, 50 % of the rise at 31.25 ns + k * 62.5 ns
vcmp_clk cmp_clk_src 0 pulse(0 {vdd} 31.1n 0.3n 0.3n 30.95n 62.5n)
rcmp_clk cmp_clk_src cmp_clk 50

* comparator input: -24 mV for four decisions, then 2.7 mV a cycle up to +24 mV at 0.7 V
vcmp_diff cmp_diff 0 pwl(0 -24m 250n -24m 1375n 24m)
bcmp_srcp cmp_srcp 0 v = 0.7 + v(cmp_diff) / 2
bcmp_srcn cmp_srcn 0 v = 0.7 - v(cmp_diff) / 2
rcmp_inp cmp_srcp cmp_inp 5k
ccmp_inp cmp_inp 0 300f
rcmp_inn cmp_srcn cmp_inn 5k
ccmp_inn cmp_inn 0 300f

xcmp cmp_inp cmp_inn cmp_clk cmp_d cmp_db cmp_dout cmp_vdda 0 cmp_vddd 0 caudsm_cmp
ccmp_d cmp_d 0 20f
ccmp_db cmp_db 0 20f
ccmp_dout cmp_dout 0 20f

.options klu chgtol=1e-13
.control
set num_threads=1
save v(supply) v(rst) v(y1p) v(y1n) v(cmp_d) v(cmp_diff)

* Allow 5 ns steps between the clock edges, which the step control still refines, and a charge
* tolerance of 0.1 pC: on two mismatch samples at tt the offsets moved by 0.02 mV at most, and the
* run took 0.56 to 0.58 of the CPU time.
tran 0.5n 1.45u 0 5n

let half = 0.5*v(supply)[0]
let period = 62.5e-9
let first = 14
let span = 8

* check that the reset is over
let t_reset = 1
meas tran t_reset when v(rst)=$&half fall=1
let int1_ok = t_reset lt (first - 1)*period

* read y1 just before the clock falls, span cycles apart
let y1 = v(y1p) - v(y1n)
let t_first = first*period + 30e-9
let t_last = (first + span)*period + 30e-9
let y1_first = 99
let y1_last = 99
meas tran y1_first find y1 at=$&t_first
meas tran y1_last find y1 at=$&t_last
let int1_ok = int1_ok and (abs(y1_first) lt 0.6) and (abs(y1_last) lt 0.6)

* Check that D is in step: its two steps from cycle first-1 to first+1 lift y1 by 2 x 0.25 x 0.9 V.
* The step is judged alone, not y1's level, so that an offset's drift since the reset does not
* count against it.
let t_before = (first - 1)*period + 30e-9
let t_after = (first + 1)*period + 30e-9
let y1_before = 99
let y1_after = 99
meas tran y1_before find y1 at=$&t_before
meas tran y1_after find y1 at=$&t_after
let y1_step = y1_after - y1_before
let int1_ok = int1_ok and (y1_step gt 0.225) and (y1_step lt 0.675)

* refer the drift per cycle to the input through Cs1/Cint1 = 1/4
let int1_offset_mv = 999
if int1_ok
  let int1_offset_mv = (y1_last - y1_first)/span*4*1e3
else
  echo "int1: reset late, a reading failed, D out of step or y1 out of range"
end

* find the first flip from 0 to 1
let cmp_offset_mv = 999
let out_of_range = 1
let found = 0
let failed = 0
let previous_in = 0
let k = 3
while k < 22
  let t_decide = 31.25e-9 + k*period
  let t_read = t_decide + 20e-9
  let dk = -1
  let ink = 99
  meas tran dk find v(cmp_d) at=$&t_read
  meas tran ink find v(cmp_diff) at=$&t_decide
  if (dk lt -0.5) or (ink gt 1)
    echo "cmp: reading failed at cycle $&k"
    let failed = 1
  end
  let high = dk gt half
  if (found eq 0) and high
    if k gt 3
      let cmp_offset_mv = (ink + previous_in)/2*1e3
      let out_of_range = 0
    end
    let found = 1
  end
  let previous_in = ink
  let k = k + 1
end
if failed
  let cmp_offset_mv = 999
  let out_of_range = 1
end

* Divide the comparator by the integrators' DC loop gain, at most 8e-6 for A = 1000, and add int1.
let total_offset_mv = int1_offset_mv + 8e-6*cmp_offset_mv
if out_of_range or (int1_ok eq 0)
  let total_offset_mv = 999
end

echo "int1_ok = $&int1_ok"
echo "int1_offset_mv = $&int1_offset_mv"
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "out_of_range = $&out_of_range"
echo "total_offset_mv = $&total_offset_mv"
.endc
.end
