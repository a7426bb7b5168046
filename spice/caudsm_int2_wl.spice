* caudsm_int2 with estimated wiring

.subckt caudsm_int2_wl y1p y1n vcm vcmi c2ap c2an c2bp c2bn tpp tpn vgp vgn oap oan y2p y2n cmfb cap can cbp cbn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdda vssa
xcore y1p y1n vcm vcmi c2ap c2an c2bp c2bn tpp tpn vgp vgn oap oan y2p y2n cmfb cap can cbp cbn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdda vssa caudsm_int2

* MIM bottom plates, 2.5 % of each capacitor
cbcap c2ap vssa 2.7f
cbcan c2an vssa 2.7f
cbcbp c2bp vssa 1.3f
cbcbn c2bn vssa 1.3f
cbcip y2p vssa 5.3f
cbcin y2n vssa 5.3f
cbmap cap vssa 1.3f
cbman can vssa 1.3f
cbmbp cbp vssa 1.3f
cbmbn cbn vssa 1.3f
cbccp y2p vssa 2.7f
cbccn y2n vssa 2.7f

* routing inside the integrator
cwvgp vgp vssa 6f
cwvgn vgn vssa 6f
cwtpp tpp vssa 5f
cwtpn tpn vssa 5f
cwop oap vssa 5f
cwon oan vssa 5f
cwcm cmfb vssa 5f
.ends
