Sampling switches: tracking error at the sampling instant over the signal range
.include ../spice/caudsm_int1_wl.spice
.include ../spice/caudsm_int2_wl.spice
.include fixture.spice

* Levels run in groups of four cycles from cycle 16 on: a, b, a, b with b mirrored about the
* common mode, a stepping by 50 mV from 0.90 to 1.35 V on vinp and by 35 mV from 0.70 to 1.015 V
* on y1p. D reads 1, 1, 0, 0 over each group, so every level is sampled after either DAC level
* and both integrators stay in range. Levels change 45 ns into each cycle, in phase 2.
vinp_src inp_src 0 pwl(
+ 0n 0.9 1232.5n 0.9 1233.5n 0.95 1295n 0.95 1296n 0.85 1357.5n 0.85 1358.5n 0.95 1420n 0.95
+ 1421n 0.85 1482.5n 0.85 1483.5n 1 1545n 1 1546n 0.8 1607.5n 0.8 1608.5n 1 1670n 1
+ 1671n 0.8 1732.5n 0.8 1733.5n 1.05 1795n 1.05 1796n 0.75 1857.5n 0.75 1858.5n 1.05 1920n 1.05
+ 1921n 0.75 1982.5n 0.75 1983.5n 1.1 2045n 1.1 2046n 0.7 2107.5n 0.7 2108.5n 1.1 2170n 1.1
+ 2171n 0.7 2232.5n 0.7 2233.5n 1.15 2295n 1.15 2296n 0.65 2357.5n 0.65 2358.5n 1.15 2420n 1.15
+ 2421n 0.65 2482.5n 0.65 2483.5n 1.2 2545n 1.2 2546n 0.6 2607.5n 0.6 2608.5n 1.2 2670n 1.2
+ 2671n 0.6 2732.5n 0.6 2733.5n 1.25 2795n 1.25 2796n 0.55 2857.5n 0.55 2858.5n 1.25 2920n 1.25
+ 2921n 0.55 2982.5n 0.55 2983.5n 1.3 3045n 1.3 3046n 0.5 3107.5n 0.5 3108.5n 1.3 3170n 1.3
+ 3171n 0.5 3232.5n 0.5 3233.5n 1.35 3295n 1.35 3296n 0.45 3357.5n 0.45 3358.5n 1.35 3420n 1.35
+ 3421n 0.45)
vinn_src inn_src 0 pwl(
+ 0n 0.9 1232.5n 0.9 1233.5n 0.85 1295n 0.85 1296n 0.95 1357.5n 0.95 1358.5n 0.85 1420n 0.85
+ 1421n 0.95 1482.5n 0.95 1483.5n 0.8 1545n 0.8 1546n 1 1607.5n 1 1608.5n 0.8 1670n 0.8
+ 1671n 1 1732.5n 1 1733.5n 0.75 1795n 0.75 1796n 1.05 1857.5n 1.05 1858.5n 0.75 1920n 0.75
+ 1921n 1.05 1982.5n 1.05 1983.5n 0.7 2045n 0.7 2046n 1.1 2107.5n 1.1 2108.5n 0.7 2170n 0.7
+ 2171n 1.1 2232.5n 1.1 2233.5n 0.65 2295n 0.65 2296n 1.15 2357.5n 1.15 2358.5n 0.65 2420n 0.65
+ 2421n 1.15 2482.5n 1.15 2483.5n 0.6 2545n 0.6 2546n 1.2 2607.5n 1.2 2608.5n 0.6 2670n 0.6
+ 2671n 1.2 2732.5n 1.2 2733.5n 0.55 2795n 0.55 2796n 1.25 2857.5n 1.25 2858.5n 0.55 2920n 0.55
+ 2921n 1.25 2982.5n 1.25 2983.5n 0.5 3045n 0.5 3046n 1.3 3107.5n 1.3 3108.5n 0.5 3170n 0.5
+ 3171n 1.3 3232.5n 1.3 3233.5n 0.45 3295n 0.45 3296n 1.35 3357.5n 1.35 3358.5n 0.45 3420n 0.45
+ 3421n 1.35)
vy1p_src y1p_src 0 pwl(
+ 0n 0.7 1232.5n 0.7 1233.5n 0.735 1295n 0.735 1296n 0.665 1357.5n 0.665 1358.5n 0.735 1420n 0.735
+ 1421n 0.665 1482.5n 0.665 1483.5n 0.77 1545n 0.77 1546n 0.63 1607.5n 0.63 1608.5n 0.77 1670n 0.77
+ 1671n 0.63 1732.5n 0.63 1733.5n 0.805 1795n 0.805 1796n 0.595 1857.5n 0.595 1858.5n 0.805 1920n 0.805
+ 1921n 0.595 1982.5n 0.595 1983.5n 0.84 2045n 0.84 2046n 0.56 2107.5n 0.56 2108.5n 0.84 2170n 0.84
+ 2171n 0.56 2232.5n 0.56 2233.5n 0.875 2295n 0.875 2296n 0.525 2357.5n 0.525 2358.5n 0.875 2420n 0.875
+ 2421n 0.525 2482.5n 0.525 2483.5n 0.91 2545n 0.91 2546n 0.49 2607.5n 0.49 2608.5n 0.91 2670n 0.91
+ 2671n 0.49 2732.5n 0.49 2733.5n 0.945 2795n 0.945 2796n 0.455 2857.5n 0.455 2858.5n 0.945 2920n 0.945
+ 2921n 0.455 2982.5n 0.455 2983.5n 0.98 3045n 0.98 3046n 0.42 3107.5n 0.42 3108.5n 0.98 3170n 0.98
+ 3171n 0.42 3232.5n 0.42 3233.5n 1.015 3295n 1.015 3296n 0.385 3357.5n 0.385 3358.5n 1.015 3420n 1.015
+ 3421n 0.385)
vy1n_src y1n_src 0 pwl(
+ 0n 0.7 1232.5n 0.7 1233.5n 0.665 1295n 0.665 1296n 0.735 1357.5n 0.735 1358.5n 0.665 1420n 0.665
+ 1421n 0.735 1482.5n 0.735 1483.5n 0.63 1545n 0.63 1546n 0.77 1607.5n 0.77 1608.5n 0.63 1670n 0.63
+ 1671n 0.77 1732.5n 0.77 1733.5n 0.595 1795n 0.595 1796n 0.805 1857.5n 0.805 1858.5n 0.595 1920n 0.595
+ 1921n 0.805 1982.5n 0.805 1983.5n 0.56 2045n 0.56 2046n 0.84 2107.5n 0.84 2108.5n 0.56 2170n 0.56
+ 2171n 0.84 2232.5n 0.84 2233.5n 0.525 2295n 0.525 2296n 0.875 2357.5n 0.875 2358.5n 0.525 2420n 0.525
+ 2421n 0.875 2482.5n 0.875 2483.5n 0.49 2545n 0.49 2546n 0.91 2607.5n 0.91 2608.5n 0.49 2670n 0.49
+ 2671n 0.91 2732.5n 0.91 2733.5n 0.455 2795n 0.455 2796n 0.945 2857.5n 0.945 2858.5n 0.455 2920n 0.455
+ 2921n 0.945 2982.5n 0.945 2983.5n 0.42 3045n 0.42 3046n 0.98 3107.5n 0.98 3108.5n 0.42 3170n 0.42
+ 3171n 0.98 3232.5n 0.98 3233.5n 0.385 3295n 0.385 3296n 1.015 3357.5n 1.015 3358.5n 0.385 3420n 0.385
+ 3421n 1.015)
rinp inp_src vinp 500
rinn inn_src vinn 500
ry1p y1p_src y1pd 1k
ry1n y1n_src y1nd 1k

* clock and D through 50 ohm; st_short rises in phase 2 of cycle 55 for four self-test cycles
.param tclk=62.5n
vclk_src clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_src clk 50
ven_src en_src 0 pwl(0 0 10n 0 10.3n {vdd})
ren en_src en 50
vst_src st_src 0 pwl(0 0 {55*tclk+45n} 0 {55*tclk+45.3n} {vdd})
rst st_src st 50
vd_src d_src 0 pulse(0 {vdd} 5n 0.2n 0.2n {2*tclk-0.2n} {4*tclk})
rd d_src d 50
vdb_src db_src 0 pulse({vdd} 0 5n 0.2n 0.2n {2*tclk-0.2n} {4*tclk})
rdb db_src db 50

xclk clk en st p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vddd vssd caudsm_clkgen
xbias ibias en vcmi vbp vbpc vbnc vbn vbcm vdda vssa caudsm_bias
xint1 vinp vinn vcm vcmi cs1bp cs1bn tpp tpn vgp vgn o1p o1n o1p o1n cmfb1 cm1ap cm1an cm1bp cm1bn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vdda vssa caudsm_int1_wl
xint2 y1pd y1nd vcm vcmi c2ap c2an c2bp c2bn tp2p tp2n vg2p vg2n y2p y2n y2p y2n cmfb2 cm2ap cm2an cm2bp cm2bn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdda vssa caudsm_int2_wl
xdac d db p2 p2b vrefp vrefn cs1bp cs1bn c2bp c2bn vddd vssd vdda vssa caudsm_dac

* int2's sampling capacitors stand in for int1's load, the comparator for int2's
co1p o1p vssa 110f
co1n o1n vssa 110f
cy2p y2p vssa 15f
cy2n y2n vssa 15f

.options klu
.control
set num_threads=1
save v(supply) v(p1e) v(p1eb) v(cs1bp) v(cs1bn) v(inp_src) v(inn_src) v(c2ap) v(c2an) v(y1p_src) v(y1n_src)
+ v(c2bp) v(c2bn) v(vcm)
tran 0.2n 3.79u
let high = 0.9*v(supply)[0]
let low = 0.1*v(supply)[0]
let tclk = 62.5e-9

* sample every node 0.5 ns before the top plates start to open (p1e at 90 % or p1eb at 10 %),
* because their gate edge kicks the top plates, and through Cs1 the bottom plates, from then on
let err_input = 0
let err_selftest = 0
let err_y1 = 0
let err_c2b = 0
let k = 16
while k < 60
  let tfrom = k*tclk + 20e-9
  meas tran ts_n when v(p1e)=$&high fall=1 from=$&tfrom
  meas tran ts_p when v(p1eb)=$&low rise=1 from=$&tfrom
  let ts = min(ts_n, ts_p) - 0.5e-9
  meas tran bp find v(cs1bp) at=$&ts
  meas tran bn find v(cs1bn) at=$&ts
  meas tran sp find v(inp_src) at=$&ts
  meas tran sn find v(inn_src) at=$&ts
  meas tran cm find v(vcm) at=$&ts
  meas tran ap find v(c2ap) at=$&ts
  meas tran an find v(c2an) at=$&ts
  meas tran yp find v(y1p_src) at=$&ts
  meas tran yn find v(y1n_src) at=$&ts
  meas tran rp find v(c2bp) at=$&ts
  meas tran rn find v(c2bn) at=$&ts
  if k < 56
    let err_input = max(err_input, max(abs(bp - sp), abs(bn - sn)))
    let err_y1 = max(err_y1, max(abs(ap - yp), abs(an - yn)))
  else
    let err_selftest = max(err_selftest, max(abs(bp - cm), abs(bn - cm)))
  end
  let err_c2b = max(err_c2b, max(abs(rp - cm), abs(rn - cm)))
  let k = k + 1
end

let input_err_mv = err_input*1e3
let selftest_err_mv = err_selftest*1e3
let int2_y1_err_mv = err_y1*1e3
let c2b_vcm_err_mv = err_c2b*1e3
echo "input_err_mv = $&input_err_mv"
echo "selftest_err_mv = $&selftest_err_mv"
echo "int2_y1_err_mv = $&int2_y1_err_mv"
echo "c2b_vcm_err_mv = $&c2b_vcm_err_mv"
.endc
.end
