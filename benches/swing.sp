OTA1 output swing: open-loop DC transfer with the phase-1 load
.param phase=1
.control
set cm_settle
.endc
.include loop_circuit.spice

* a second OTA1 on the loop fixture's bias, its virtual grounds swept differentially about vcmi
* and a bench loop holding its output CM where the clocked circuit's own CMFB leaves it. The
* loop's switch opens in the fixture's transient: left closed, the loop rang to -1 V there and
* dragged vbcm with it, and through 1 Gohm in its place the sweep needed gmin stepping at every
* point.
vhi hi 0 {vdd}
vlo lo 0 0
vdiff diff 0 0
evgp vgp 0 vol='v(vcmi) + v(diff)/2'
evgn vgn 0 vol='v(vcmi) - v(diff)/2'
ecmx cmx 0 vol='v(vbcm) + 20*((v(yp) + v(yn))/2 - v(vcmi) - cm1_p1)'
rcmx cmx cmxs 1k
scmx cmxs cmfb 0 run held_path
xswing vcm vcm vcm vcmi sw_cs1bp sw_cs1bn sw_tpp sw_tpn vgp vgn yp yn yp yn cmfb sw_cap sw_can
+ sw_cbp sw_cbn vbp vbpc vbnc vbn vbcm hi lo hi lo lo hi lo hi hi lo lo hi lo hi vdda vssa caudsm_int1_wl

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

* each side against the vcmi pin: the output that rises to its limit and the one that falls
let swing_high_v = min(yp_left, yn_right) - vcmi_level
let swing_low_v = vcmi_level - max(yn_left, yp_right)
let peak_gain_db = db(peak)
echo "peak_gain_db = $&peak_gain_db"
echo "swing_high_v = $&swing_high_v"
echo "swing_low_v = $&swing_low_v"
.endc
.end
