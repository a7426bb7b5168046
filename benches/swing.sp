OTA1 output swing: open-loop DC transfer with the phase-1 load
.include ../spice/caudsm_int1_wl.spice
.include fixture.spice

vhi hi 0 {vdd}
vlo lo 0 0
ven en 0 {vdd}
xbias ibias en vcmi vbp vbpc vbnc vbn vbcm vdda vssa caudsm_bias

* The virtual grounds are swept differentially about vcmi, and a bench loop holds the output CM on
* vcmi. The clocked loop fixture's own CM offset is not taken here: with the clock generator in the
* deck the DC sweep fell back to gmin stepping at every point and took over 20 minutes at ff_cold.
vdiff diff 0 0
evgp vgp 0 vol='v(vcmi) + v(diff)/2'
evgn vgn 0 vol='v(vcmi) - v(diff)/2'
ecmx cmx 0 vol='v(vbcm) + 20*((v(yp) + v(yn))/2 - v(vcmi))'
rcmx cmfb cmx 1k
xint1 vcm vcm vcm vcmi cs1bp cs1bn tpp tpn vgp vgn yp yn yp yn cmfb cap can cbp cbn
+ vbp vbpc vbnc vbn vbcm hi lo hi lo lo hi lo hi hi lo lo hi lo hi vdda vssa caudsm_int1_wl

.control
set num_threads=1
dc vdiff -3m 3m 0.05m
let vout = v(yp) - v(yn)
let gain = abs(deriv(vout))
let peak = vecmax(gain)
let low = peak/2
* the two input levels where the gain has fallen to half its peak (-6 dB), and the outputs there
meas dc d_left when gain=$&low rise=1
meas dc d_right when gain=$&low fall=1
meas dc yp_left find v(yp) at=$&d_left
meas dc yn_left find v(yn) at=$&d_left
meas dc yp_right find v(yp) at=$&d_right
meas dc yn_right find v(yn) at=$&d_right
meas dc vcmi_level find v(vcmi) at=0
let swing_high_v = min(yp_left, yn_right) - vcmi_level
let swing_low_v = vcmi_level - max(yn_left, yp_right)
let peak_gain_db = db(peak)
echo "peak_gain_db = $&peak_gain_db"
echo "swing_high_v = $&swing_high_v"
echo "swing_low_v = $&swing_low_v"
.endc
.end
