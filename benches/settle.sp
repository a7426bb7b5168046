First integrator settling, worst step: input at +full scale, DAC at -full scale
.include ../spice/caudsm_int1_wl.spice
.include ../spice/caudsm_int2_wl.spice
.include fixture.spice

* input at +full scale through 500 ohm a side; D held low, so the DAC subtracts -full scale
vinp_src inp_src 0 1.35
rinp inp_src vinp 500
vinn_src inn_src 0 0.45
rinn inn_src vinn 500
vd_src d_src 0 0
rd d_src d 50
vdb_src db_src 0 {vdd}
rdb db_src db 50

* Clock through 50 ohm, held low from the middle of the first phase 2 after the common-mode reset
* (loop cycle 0, whose clock rise is the twelfth after en). That phase runs on to give the final
* value, and up to 25 ns it is the same as with the normal clock.
.param tclk=62.5n tstretch={12.75*tclk}
vclk_raw clk_raw 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
bclk clk_src 0 v = 'time < tstretch ? v(clk_raw) : 0'
rclk clk_src clk 50
ven_src en_src 0 pwl(0 0 10n 0 10.3n {vdd})
ren en_src en 50
vst st 0 0

xclk clk en st p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vddd vssd caudsm_clkgen
xbias ibias en vcmi vbp vbpc vbnc vbn vbcm vdda vssa caudsm_bias
xint1 vinp vinn vcm vcmi cs1bp cs1bn tpp tpn vgp vgn y1p y1n y1p y1n cmfb1 cm1ap cm1an cm1bp cm1bn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vdda vssa caudsm_int1_wl
xint2 y1p y1n vcm vcmi c2ap c2an c2bp c2bn tp2p tp2n vg2p vg2n y2p y2n y2p y2n cmfb2 cm2ap cm2an cm2bp cm2bn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdda vssa caudsm_int2_wl
xdac d db p2 p2b vrefp vrefn cs1bp cs1bn c2bp c2bn vddd vssd vdda vssa caudsm_dac
cy2p y2p vssa 15f
cy2n y2n vssa 15f

.options klu
.control
set num_threads=1
save v(supply) v(y1p) v(y1n) v(p2) v(rst) v(tpp) v(tpn) v(vgp) v(vgn) v(vinp) v(vinn) v(vrefp) v(vrefn)

* Steps of up to 0.25 ns move the error by at most 0.0006 % against 0.1 ns at the four corners,
* in 0.6 of the CPU time (design notes).
tran 0.1n 1.05u 0 0.25n
let half = 0.5*v(supply)[0]
meas tran t_rst when v(rst)=$&half fall=1
meas tran t_start when v(p2)=$&half rise=1 from=$&t_rst
let t25 = t_start + 25n
let tpre = t_start - 0.5n
let tfin = t_start + 190n
let yd = v(y1p) - v(y1n)
meas tran y_start find yd at=$&tpre
meas tran y_25 find yd at=$&t25
meas tran y_final find yd at=$&tfin
meas tran p2_final find v(p2) at=$&tfin
meas tran tpp_peak max v(tpp) from=$&tpre to=$&t25
meas tran tpn_low min v(tpn) from=$&tpre to=$&t25
let tvg = t_start + 2n
meas tran tpp_2ns find v(tpp) at=$&tvg
meas tran vgp_2ns find v(vgp) at=$&tvg
let vin_d = v(vinp) - v(vinn)
let vref_d = v(vrefp) - v(vrefn)
meas tran vin_s find vin_d at=$&tpre
meas tran vref_s find vref_d at=$&tpre

let step = y_final - y_start
let error_pct = 100*abs(y_25 - y_final)/abs(step)
let step_ratio = step/(0.25*(vin_s + vref_s))
let t_start_ns = t_start*1e9

* the stretch must fall inside that phase and hold it to the final value
let t_gate = 12.75*62.5n
if (t_start gt t_gate) or (p2_final lt half)
  echo "settle: phase 2 of loop cycle 0 was not the stretched one"
  let error_pct = 999
end
echo "error_pct = $&error_pct"
echo "step_v = $&step"
echo "step_ratio = $&step_ratio"
echo "tpp_peak_v = $&tpp_peak"
echo "tpn_low_v = $&tpn_low"
echo "tpp_2ns_v = $&tpp_2ns"
echo "vgp_2ns_v = $&vgp_2ns"
echo "phase_start_ns = $&t_start_ns"
.endc
.end
