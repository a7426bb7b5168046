OTA characterisation for the capacitor optimiser, bare leaf cells
.include fixture.spice

* both integrators held in phase 1 with their own supply, so each OTA's current can be read
vsup1 sup1 0 {vdd}
vsup2 sup2 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
ven en 0 {vdd}
xbias ibias en vcmi vbp vbpc vbnc vbn vbcm vdda vssa caudsm_bias

* OTA inputs, outputs and integrator outputs forced; the CMFB node follows the bias replica
.param vac_in=0 vac_out=0
vg1p vg1p 0 dc 0.7 ac {vac_in/2}
vg1n vg1n 0 dc 0.7 ac {-vac_in/2}
vo1p o1p 0 dc 0.7 ac {vac_out/2}
vo1n o1n 0 dc 0.7 ac {-vac_out/2}
vy1p y1p 0 dc 0.7 ac {vac_in/2}
vy1n y1n 0 dc 0.7 ac {-vac_in/2}
ecm1 cmfb1 0 vbcm 0 1
xint1 vcm vcm vcm vcmi cs1bp cs1bn tp1p tp1n vg1p vg1n o1p o1n y1p y1n cmfb1 c1ap c1an c1bp c1bn
+ vbp vbpc vbnc vbn vbcm hi lo hi lo lo hi lo hi hi lo lo hi lo hi sup1 vssa caudsm_int1
vg2p vg2p 0 dc 0.7 ac {vac_in/2}
vg2n vg2n 0 dc 0.7 ac {-vac_in/2}
vo2p o2p 0 dc 0.7 ac {vac_out/2}
vo2n o2n 0 dc 0.7 ac {-vac_out/2}
vy2p y2p 0 dc 0.7 ac {vac_in/2}
vy2n y2n 0 dc 0.7 ac {-vac_in/2}
ecm2 cmfb2 0 vbcm 0 1
xint2 vcmi vcmi vcm vcmi c2ap c2an c2bp c2bn tp2p tp2n vg2p vg2n o2p o2n y2p y2n cmfb2 c2cap c2can c2cbp c2cbn
+ vbp vbpc vbnc vbn vbcm hi lo hi lo lo hi lo hi lo hi sup2 vssa caudsm_int2

.control
set num_threads=1
op
let it1_ua = -i(vsup1)/2*1e6
let it2_ua = -i(vsup2)/2*1e6
echo "it1_ua = $&it1_ua"
echo "it2_ua = $&it2_ua"

* inputs driven, outputs held: transconductance, folding pole, input capacitance
alterparam vac_in=1
reset
ac dec 40 10k 10g
let w = 2*pi*frequency
let gout1 = vo1p#branch - vo1n#branch
let gout2 = vo2p#branch - vo2n#branch
let gmag1 = mag(gout1)
let gmag2 = mag(gout2)
let gph1 = 180/pi*cph(gout1)
let gph2 = 180/pi*cph(gout2)
let cin1 = imag(-vg1p#branch)/(w*0.5)
let cin2 = imag(-vg2p#branch)/(w*0.5)
meas ac gm1 find gmag1 at=100k
meas ac gm2 find gmag2 at=100k
meas ac ph01 find gph1 at=100k
meas ac ph02 find gph2 at=100k
meas ac ci1 find cin1 at=10meg
meas ac ci2 find cin2 at=10meg
let lag1 = abs(gph1 - ph01)
let lag2 = abs(gph2 - ph02)
meas ac p21 when lag1=45
meas ac p22 when lag2=45
let gm1_us = gm1*1e6
let gm2_us = gm2*1e6
let ci1_ff = ci1*1e15
let ci2_ff = ci2*1e15
let p21_mhz = p21*1e-6
let p22_mhz = p22*1e-6
echo "gm1_us = $&gm1_us"
echo "ci1_ff = $&ci1_ff"
echo "p21_mhz = $&p21_mhz"
echo "gm2_us = $&gm2_us"
echo "ci2_ff = $&ci2_ff"
echo "p22_mhz = $&p22_mhz"

* outputs driven, inputs held: output capacitance
alterparam vac_in=0
alterparam vac_out=1
reset
ac dec 40 10k 10g
let w = 2*pi*frequency
let cout1 = imag(-vo1p#branch)/(w*0.5)
let cout2 = imag(-vo2p#branch)/(w*0.5)
meas ac co1 find cout1 at=10meg
meas ac co2 find cout2 at=10meg

let co1_ff = co1*1e15
let co2_ff = co2*1e15
echo "co1_ff = $&co1_ff"
echo "co2_ff = $&co2_ff"
.endc
.end
