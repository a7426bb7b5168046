* caudsm top cell

.subckt caudsm vinp vinn vrefp vrefn vcm vcmi ibias clk en st_short dout vdda vssa vddd vssd

xclk clk en st_short p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vddd vssd caudsm_clkgen
xbias ibias en vcmi vbp vbpc vbnc vbn vbcm vdda vssa caudsm_bias

* OTA outputs join the integrator outputs here, where a loop-gain probe can open them
xint1 vinp vinn vcm vcmi cs1bp cs1bn tp1p tp1n vg1p vg1n y1p y1n y1p y1n cmfb1 cm1ap cm1an cm1bp cm1bn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vdda vssa caudsm_int1_wl
xint2 y1p y1n vcm vcmi c2ap c2an c2bp c2bn tp2p tp2n vg2p vg2n y2p y2n y2p y2n cmfb2 cm2ap cm2an cm2bp cm2bn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdda vssa caudsm_int2_wl
xdac d db p2 p2b vrefp vrefn cs1bp cs1bn c2bp c2bn vddd vssd vdda vssa caudsm_dac
xcmp y2p y2n p1 d db dout vdda vssa vddd vssd caudsm_cmp

* routing between blocks
cwy1p y1p vssa 15f
cwy1n y1n vssa 15f
cwy2p y2p vssa 10f
cwy2n y2n vssa 10f
cwc1p cs1bp vssa 10f
cwc1n cs1bn vssa 10f
cwc2p c2bp vssa 10f
cwc2n c2bn vssa 10f
cwd d vssd 10f
cwdb db vssd 10f
cwp1 p1 vssd 40f
cwp1b p1b vssd 40f
cwp1e p1e vssd 30f
cwp1eb p1eb vssd 30f
cwp2 p2 vssd 40f
cwp2b p2b vssd 40f
cwp2e p2e vssd 30f
cwp2eb p2eb vssd 30f
cwp1v p1v vssd 15f
cwp1vb p1vb vssd 15f
cwp1s p1s vssd 15f
cwp1sb p1sb vssd 15f
cwrst rst vssd 30f
cwrstb rstb vssd 30f
cwbp vbp vssa 20f
cwbpc vbpc vssa 20f
cwbnc vbnc vssa 20f
cwbn vbn vssa 20f
cwbcm vbcm vssa 20f
.ends
