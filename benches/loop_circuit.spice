* loop-gain fixture: both integrators, DAC, comparator and bias, switches held in one phase

.include ../spice/caudsm_int1_wl.spice
.include ../spice/caudsm_int2_wl.spice
.include fixture.spice

* held clock levels through 50 ohm; D held high
.param hi1={phase==1 ? vdd : 0} lo1={phase==1 ? 0 : vdd} hi2={phase==2 ? vdd : 0} lo2={phase==2 ? 0 : vdd}
.model held_path sw(vt=-0.5 vh=0.1 ron=50 roff=1e12)
.model clock_path sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
vp1 p1_src 0 {hi1}
sp1 p1_src p1 0 run held_path
vp1b p1b_src 0 {lo1}
sp1b p1b_src p1b 0 run held_path
vp1e p1e_src 0 {hi1}
sp1e p1e_src p1e 0 run held_path
vp1eb p1eb_src 0 {lo1}
sp1eb p1eb_src p1eb 0 run held_path
vp1v p1v_src 0 {hi1}
sp1v p1v_src p1v 0 run held_path
vp1vb p1vb_src 0 {lo1}
sp1vb p1vb_src p1vb 0 run held_path
vp2 p2_src 0 {hi2}
sp2 p2_src p2 0 run held_path
vp2b p2b_src 0 {lo2}
sp2b p2b_src p2b 0 run held_path
vp2e p2e_src 0 {hi2}
sp2e p2e_src p2e 0 run held_path
vp2eb p2eb_src 0 {lo2}
sp2eb p2eb_src p2eb 0 run held_path
vhigh high 0 {vdd}
ven en 0 {vdd}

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

* input at +0.45 V differential through 500 ohm a side
vinp_src inp_src 0 dc 1.125 pwl(0 0.9 1 0.9)
rinp inp_src vinp 500
vinn_src inn_src 0 dc 0.675 pwl(0 0.9 1 0.9)
rinn inn_src vinn 500

xbias ibias en vcmi vbp vbpc vbnc vbn vbcm vdda vssa caudsm_bias
xint1 vinp vinn vcm vcmi cs1bp cs1bn tp1p tp1n vg1p vg1n o1p o1n y1p y1n cmfb1 cm1ap cm1an cm1bp cm1bn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb vssd high vssd high vdda vssa caudsm_int1_wl
xint2 y1p y1n vcm vcmi c2ap c2an c2bp c2bn tp2p tp2n vg2p vg2n o2p o2n y2p y2n cmfb2 cm2ap cm2an cm2bp cm2bn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb vssd high vdda vssa caudsm_int2_wl
xdac dsel dselb p2 p2b vrefp vrefn cs1bp cs1bn c2bp c2bn vddd vssd vdda vssa caudsm_dac
xcmp y2p y2n p1 d db dout vdda vssa vddd vssd caudsm_cmp
cdout dout vssd 20f

* loop probes at both OTA outputs: series voltage and shunt current injection
.param acv1p=0 acv1n=0 aci1p=0 aci1n=0 acv2p=0 acv2n=0 aci2p=0 aci2n=0
vpr1p y1p o1p dc 0 ac {acv1p}
vpr1n y1n o1n dc 0 ac {acv1n}
ipr1p 0 y1p dc 0 ac {aci1p}
ipr1n 0 y1n dc 0 ac {aci1n}
vpr2p y2p o2p dc 0 ac {acv2p}
vpr2n y2n o2n dc 0 ac {acv2n}
ipr2p 0 y2p dc 0 ac {aci2p}
ipr2n 0 y2n dc 0 ac {aci2n}

* operating point only: the integrators hold charge, which a DC solution lacks, so 1 Gohm paths
* set the virtual grounds to the outputs and a bench CM loop sets the CMFB nodes (both far below
* the loop's frequencies). The CM loop holds each output at vcmi plus the circuit's own offset in
* that phase, which the transient below reads when a bench sets cm_settle.
.param cm1_p1=0 cm1_p2=0 cm2_p1=0 cm2_p2=0
edc1p dc1p 0 y1p 0 1
edc1n dc1n 0 y1n 0 1
rdc1p vg1p dc1p 1g
rdc1n vg1n dc1n 1g
ecm1 cm1x 0 vol='v(vbcm) + 20*((v(y1p) + v(y1n))/2 - v(vcmi) - (phase == 1 ? cm1_p1 : cm1_p2))'
rcm1 cmfb1 cm1x 1g
edc2p dc2p 0 y2p 0 1
edc2n dc2n 0 y2n 0 1
rdc2p vg2p dc2p 1g
rdc2n vg2n dc2n 1g
ecm2 cm2x 0 vol='v(vbcm) + 20*((v(y2p) + v(y2n))/2 - v(vcmi) - (phase == 1 ? cm2_p1 : cm2_p2))'
rcm2 cmfb2 cm2x 1g

* The circuit's own output CM: eight clock cycles from the operating point, which already holds
* each CM near vcmi, so the CM reset is not needed. Each offset is the mean over the last four
* cycles (one period of the D pattern), read 1 ns before the edge that ends its phase, as the
* start-up bench reads it. KLU serves the transient alone: the reset before the loop-gain analyses
* returns to the default solver, which the noise analysis of the model bench also needs.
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
