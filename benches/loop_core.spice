* loop-gain fixture core: both integrators, DAC, comparator and bias, with the held clock levels

.include ../spice/caudsm_int1_wl.spice
.include ../spice/caudsm_int2_wl.spice
.include fixture.spice

* held clock levels
.param hi1={phase==1 ? vdd : 0} lo1={phase==1 ? 0 : vdd} hi2={phase==2 ? vdd : 0} lo2={phase==2 ? 0 : vdd}
vp1 p1_src 0 {hi1}
vp1b p1b_src 0 {lo1}
vp1e p1e_src 0 {hi1}
vp1eb p1eb_src 0 {lo1}
vp1v p1v_src 0 {hi1}
vp1vb p1vb_src 0 {lo1}
vp2 p2_src 0 {hi2}
vp2b p2b_src 0 {lo2}
vp2e p2e_src 0 {hi2}
vp2eb p2eb_src 0 {lo2}
vhigh high 0 {vdd}
ven en 0 {vdd}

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
