* caudsm_int1 with estimated wiring

.subckt caudsm_int1_wl vinp vinn vcm vcmi cs1bp cs1bn tpp tpn vgp vgn oap oan y1p y1n cmfb cap can cbp cbn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vdda vssa
xcore vinp vinn vcm vcmi cs1bp cs1bn tpp tpn vgp vgn oap oan y1p y1n cmfb cap can cbp cbn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vdda vssa caudsm_int1

* MIM bottom plates, 2.5 % of each capacitor (metal3 over substrate, which the model leaves out)
cbcsp cs1bp vssa 2.7f
cbcsn cs1bn vssa 2.7f
cbcip y1p vssa 10.6f
cbcin y1n vssa 10.6f
cbcap cap vssa 1.3f
cbcan can vssa 1.3f
cbcbp cbp vssa 1.3f
cbcbn cbn vssa 1.3f

* routing inside the integrator
cwvgp vgp vssa 8f
cwvgn vgn vssa 8f
cwtpp tpp vssa 5f
cwtpn tpn vssa 5f
cwop oap vssa 5f
cwon oan vssa 5f
cwcm cmfb vssa 5f
.ends
