* caudsm_int1 in its place

* The drawn core brings its own wiring and MIM bottom plates through extraction, so this level
* adds nothing: it keeps the port list that the top cell and the benches use.
.subckt caudsm_int1_wl vinp vinn vcm vcmi cs1bp cs1bn tpp tpn vgp vgn oap oan y1p y1n cmfb cap can cbp cbn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vdda vssa
xcore vinp vinn vcm vcmi cs1bp cs1bn tpp tpn vgp vgn oap oan y1p y1n cmfb cap can cbp cbn
+ vbp vbpc vbnc vbn vbcm p1 p1b p1e p1eb p2 p2b p2e p2eb p1v p1vb p1s p1sb rst rstb vdda vssa caudsm_int1
.ends
