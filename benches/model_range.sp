Model parameters: output limits of both integrators, open loop with the phase-1 load
.include ../spice/caudsm_int1_wl.spice
.include ../spice/caudsm_int2_wl.spice
.include fixture.spice

vhi hi 0 {vdd}
vlo lo 0 0
ven en 0 {vdd}
xbias ibias en vcmi vbp vbpc vbnc vbn vbcm vdda vssa caudsm_bias

* Virtual grounds driven 6 mV past each OTA's own offset, well past the linear range. With fb = 1
* they follow half of the output instead, which finds the offset: half keeps the output inside its
* range for offsets up to about 0.25 V, such as the planted input-finger fault's 52 mV, where a
* twentieth did not balance. Bench loops hold each output CM on vcmi.
.param overdrive1=0 overdrive2=0 fb=1
evg1p vg1p 0 vol='v(vcmi) + overdrive1/2 + fb*0.5*(v(y1p) - v(y1n))'
evg1n vg1n 0 vol='v(vcmi) - overdrive1/2 - fb*0.5*(v(y1p) - v(y1n))'
ecm1 cm1x 0 vol='v(vbcm) + 20*((v(y1p) + v(y1n))/2 - v(vcmi))'
rcm1 cmfb1 cm1x 1k
xint1 vcm vcm vcm vcmi cs1bp cs1bn tp1p tp1n vg1p vg1n y1p y1n y1p y1n cmfb1 c1ap c1an c1bp c1bn
+ vbp vbpc vbnc vbn vbcm hi lo hi lo lo hi lo hi hi lo lo hi lo hi vdda vssa caudsm_int1_wl

evg2p vg2p 0 vol='v(vcmi) + overdrive2/2 + fb*0.5*(v(y2p) - v(y2n))'
evg2n vg2n 0 vol='v(vcmi) - overdrive2/2 - fb*0.5*(v(y2p) - v(y2n))'
ecm2 cm2x 0 vol='v(vbcm) + 20*((v(y2p) + v(y2n))/2 - v(vcmi))'
rcm2 cmfb2 cm2x 1k
xint2 vcmi vcmi vcm vcmi c2ap c2an c2bp c2bn tp2p tp2n vg2p vg2n y2p y2n y2p y2n cmfb2 c2cap c2can c2cbp c2cbn
+ vbp vbpc vbnc vbn vbcm hi lo hi lo lo hi lo hi lo hi vdda vssa caudsm_int2_wl

.control
set num_threads=1

* each OTA's offset, where its output would balance
op
let offset1 = v(vg1p) - v(vg1n)
let offset2 = v(vg2p) - v(vg2n)
let balance1 = abs(v(y1p) - v(y1n))
let balance2 = abs(v(y2p) - v(y2n))
let offset1_mv = 1e3*offset1
let offset2_mv = 1e3*offset2
echo "ota1_offset_mv = $&offset1_mv"
echo "ota2_offset_mv = $&offset2_mv"
let offsets_ok = (balance1 lt 0.5) and (balance2 lt 0.5)
set offset1 = $&offset1
set offset2 = $&offset2
set offsets_ok = $&offsets_ok
let od1 = offset1 + 6e-3
let od2 = offset2 + 6e-3
alterparam fb=0
alterparam overdrive1=$&od1
alterparam overdrive2=$&od2
reset

* each polarity; the smaller output is the limit
op
let high1 = v(y1n) - v(y1p)
let high2 = v(y2n) - v(y2p)
set high1 = $&high1
set high2 = $&high2
let od1 = $offset1 - 6e-3
let od2 = $offset2 - 6e-3
alterparam overdrive1=$&od1
alterparam overdrive2=$&od2
reset
op
let low1 = v(y1p) - v(y1n)
let low2 = v(y2p) - v(y2n)
let swing1_v = min($high1, low1)
let swing2_v = min($high2, low2)
echo "swing1_high_v = $high1"
echo "swing1_low_v = $&low1"
echo "swing1_v = $&swing1_v"
echo "swing2_v = $&swing2_v"
echo "range_ok = $offsets_ok"
.endc
.end
