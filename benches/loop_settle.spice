* loop-gain fixture at the circuit's own common mode: a short clocked transient first

.include loop_core.spice

* The clock generator and the switches that hand the phases over to it in a transient are kept
* out of the plain fixture, because its latches make every operating point fall back to gmin
* stepping, which cost the model benches several minutes a run.
.model held_path sw(vt=-0.5 vh=0.1 ron=50 roff=1e12)
.model clock_path sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
sp1 p1_src p1 0 run held_path
sp1b p1b_src p1b 0 run held_path
sp1e p1e_src p1e 0 run held_path
sp1eb p1eb_src p1eb 0 run held_path
sp1v p1v_src p1v 0 run held_path
sp1vb p1vb_src p1vb 0 run held_path
sp2 p2_src p2 0 run held_path
sp2b p2b_src p2b 0 run held_path
sp2e p2e_src p2e 0 run held_path
sp2eb p2eb_src p2eb 0 run held_path

* Transient only: run is 0 in every DC and AC analysis, so the held levels above drive the
* switches, and 1 in a transient, where the clock generator drives them instead and D runs
* 1, 0, 0, 1 with the input at zero, which keeps both integrators within +-0.25 V.
.param tclk=62.5n tclk0=10n
vrun run 0 dc 0 pwl(0 1 1 1)
vclk clk_src 0 dc 0 pulse(0 {vdd} {tclk0} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50
xclk clk vssd vssd ck_p1 ck_p1b ck_p1e ck_p1eb ck_p2 ck_p2b ck_p2e ck_p2eb ck_p1v ck_p1vb ck_p1s ck_p1sb
+ ck_rst ck_rstb vddd vssd caudsm_clkgen
cwp1 ck_p1 vssd 40f
cwp1b ck_p1b vssd 40f
cwp1e ck_p1e vssd 30f
cwp1eb ck_p1eb vssd 30f
cwp2 ck_p2 vssd 40f
cwp2b ck_p2b vssd 40f
cwp2e ck_p2e vssd 30f
cwp2eb ck_p2eb vssd 30f
cwp1v ck_p1v vssd 15f
cwp1vb ck_p1vb vssd 15f
sck1 ck_p1 p1 run 0 clock_path
sck1b ck_p1b p1b run 0 clock_path
sck1e ck_p1e p1e run 0 clock_path
sck1eb ck_p1eb p1eb run 0 clock_path
sck1v ck_p1v p1v run 0 clock_path
sck1vb ck_p1vb p1vb run 0 clock_path
sck2 ck_p2 p2 run 0 clock_path
sck2b ck_p2b p2b run 0 clock_path
sck2e ck_p2e p2e run 0 clock_path
sck2eb ck_p2eb p2eb run 0 clock_path
vdsel dsel 0 dc {vdd} pulse({vdd} 0 {tclk0 + 1.25*tclk} 0.2n 0.2n {2*tclk - 0.2n} {4*tclk})
vdselb dselb 0 dc 0 pulse(0 {vdd} {tclk0 + 1.25*tclk} 0.2n 0.2n {2*tclk - 0.2n} {4*tclk})

.control
if $?cm_settle
  set num_threads=1
  option klu
  save v(y1p) v(y1n) v(y2p) v(y2n) v(vcmi)
  tran 1n 510n
  let cm1 = (v(y1p) + v(y1n))/2 - v(vcmi)
  let cm2 = (v(y2p) + v(y2n))/2 - v(vcmi)
  let sum1p1 = 0
  let sum1p2 = 0
  let sum2p1 = 0
  let sum2p2 = 0
  let cycle = 4
  while cycle < 8
    let ts = 10e-9 + cycle*62.5e-9 + 31.25e-9 - 1e-9
    meas tran c1 find cm1 at=$&ts
    meas tran c2 find cm2 at=$&ts
    let sum1p1 = sum1p1 + c1
    let sum2p1 = sum2p1 + c2
    let ts = 10e-9 + (cycle + 1)*62.5e-9 - 1e-9
    meas tran c1 find cm1 at=$&ts
    meas tran c2 find cm2 at=$&ts
    let sum1p2 = sum1p2 + c1
    let sum2p2 = sum2p2 + c2
    let cycle = cycle + 1
  end
  let cm1_p1_mv = sum1p1/4*1e3
  let cm1_p2_mv = sum1p2/4*1e3
  let cm2_p1_mv = sum2p1/4*1e3
  let cm2_p2_mv = sum2p2/4*1e3
  echo "cm1_p1_mv = $&cm1_p1_mv"
  echo "cm1_p2_mv = $&cm1_p2_mv"
  echo "cm2_p1_mv = $&cm2_p1_mv"
  echo "cm2_p2_mv = $&cm2_p2_mv"
  let offset = sum1p1/4
  alterparam cm1_p1=$&offset
  let offset = sum1p2/4
  alterparam cm1_p2=$&offset
  let offset = sum2p1/4
  alterparam cm2_p1=$&offset
  let offset = sum2p2/4
  alterparam cm2_p2=$&offset
  reset
  save all
end
.endc
