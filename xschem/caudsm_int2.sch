v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second integrator: OTA2, SC CMFB, C2a, C2b and Cint2, switches} -400 -1200 0 0 0.4 0.4 {}
C {ipin.sym} -400 -1100 0 0 {name=p1 lab=y1p}
C {ipin.sym} -400 -1080 0 0 {name=p2 lab=y1n}
C {ipin.sym} -400 -1060 0 0 {name=p3 lab=vcm}
C {ipin.sym} -400 -1040 0 0 {name=p4 lab=vcmi}
C {iopin.sym} -400 -1020 0 0 {name=p5 lab=c2ap}
C {iopin.sym} -400 -1000 0 0 {name=p6 lab=c2an}
C {iopin.sym} -400 -980 0 0 {name=p7 lab=c2bp}
C {iopin.sym} -400 -960 0 0 {name=p8 lab=c2bn}
C {iopin.sym} -400 -940 0 0 {name=p9 lab=tpp}
C {iopin.sym} -400 -920 0 0 {name=p10 lab=tpn}
C {iopin.sym} -400 -900 0 0 {name=p11 lab=vgp}
C {iopin.sym} -400 -880 0 0 {name=p12 lab=vgn}
C {opin.sym} -400 -860 0 0 {name=p13 lab=oap}
C {opin.sym} -400 -840 0 0 {name=p14 lab=oan}
C {iopin.sym} -400 -820 0 0 {name=p15 lab=y2p}
C {iopin.sym} -400 -800 0 0 {name=p16 lab=y2n}
C {iopin.sym} -400 -780 0 0 {name=p17 lab=cmfb}
C {iopin.sym} -400 -760 0 0 {name=p18 lab=cap}
C {iopin.sym} -400 -740 0 0 {name=p19 lab=can}
C {iopin.sym} -400 -720 0 0 {name=p20 lab=cbp}
C {iopin.sym} -400 -700 0 0 {name=p21 lab=cbn}
C {ipin.sym} -400 -680 0 0 {name=p22 lab=vbp}
C {ipin.sym} -400 -660 0 0 {name=p23 lab=vbpc}
C {ipin.sym} -400 -640 0 0 {name=p24 lab=vbnc}
C {ipin.sym} -400 -620 0 0 {name=p25 lab=vbn}
C {ipin.sym} -400 -600 0 0 {name=p26 lab=vbcm}
C {ipin.sym} -400 -580 0 0 {name=p27 lab=p1}
C {ipin.sym} -400 -560 0 0 {name=p28 lab=p1b}
C {ipin.sym} -400 -540 0 0 {name=p29 lab=p1e}
C {ipin.sym} -400 -520 0 0 {name=p30 lab=p1eb}
C {ipin.sym} -400 -500 0 0 {name=p31 lab=p2}
C {ipin.sym} -400 -480 0 0 {name=p32 lab=p2b}
C {ipin.sym} -400 -460 0 0 {name=p33 lab=p2e}
C {ipin.sym} -400 -440 0 0 {name=p34 lab=p2eb}
C {ipin.sym} -400 -420 0 0 {name=p35 lab=rst}
C {ipin.sym} -400 -400 0 0 {name=p36 lab=rstb}
C {iopin.sym} -400 -380 0 0 {name=p37 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p38 lab=vssa}
T {OTA2, folded cascode, 8 tail fingers where the capacitor table asks for 12} 0 -1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1100 0 0 {name=M3 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -1070 0 0 {name=l2 sig_type=std_logic lab=fa}
C {lab_pin.sym} -20 -1100 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -1100 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {source, 20 uA, long for ro} 60 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1100 0 0 {name=M4 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -1130 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -1070 0 0 {name=l6 sig_type=std_logic lab=fb}
C {lab_pin.sym} 280 -1100 0 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -1100 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {source, twin of M3} 360 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=M5 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l9 sig_type=std_logic lab=fa}
C {lab_pin.sym} 20 -970 0 0 {name=l10 sig_type=std_logic lab=oap}
C {lab_pin.sym} -20 -1000 0 0 {name=l11 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 -1000 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {cascode, 10 uA} 60 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1000 0 0 {name=M6 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 0 {name=l13 sig_type=std_logic lab=fb}
C {lab_pin.sym} 320 -970 0 0 {name=l14 sig_type=std_logic lab=oan}
C {lab_pin.sym} 280 -1000 0 0 {name=l15 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 320 -1000 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {cascode, twin of M5} 360 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -880 0 0 {name=M1 L=0.3 W=10.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -910 0 0 {name=l17 sig_type=std_logic lab=fa}
C {lab_pin.sym} 20 -850 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -880 0 0 {name=l19 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 -880 0 0 {name=l20 sig_type=std_logic lab=vssa}
T {input, density of OTA1's pair} 60 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -880 0 0 {name=M2 L=0.3 W=10.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -910 0 0 {name=l21 sig_type=std_logic lab=fb}
C {lab_pin.sym} 320 -850 0 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -880 0 0 {name=l23 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 320 -880 0 0 {name=l24 sig_type=std_logic lab=vssa}
T {input, twin of M1} 360 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 -780 0 0 {name=M0 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 -810 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 170 -750 0 0 {name=l26 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 130 -780 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 170 -780 0 0 {name=l28 sig_type=std_logic lab=vssa}
T {tail, 20 uA} 210 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -680 0 0 {name=M7 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -710 0 0 {name=l29 sig_type=std_logic lab=oap}
C {lab_pin.sym} 20 -650 0 0 {name=l30 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 -680 0 0 {name=l31 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 -680 0 0 {name=l32 sig_type=std_logic lab=vssa}
T {cascode, 10 uA, half density as in OTA1} 60 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -680 0 0 {name=M8 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -710 0 0 {name=l33 sig_type=std_logic lab=oan}
C {lab_pin.sym} 320 -650 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 -680 0 0 {name=l35 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 320 -680 0 0 {name=l36 sig_type=std_logic lab=vssa}
T {cascode, twin of M7} 360 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -580 0 0 {name=M9 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -610 0 0 {name=l37 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 -550 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 -580 0 0 {name=l39 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 -580 0 0 {name=l40 sig_type=std_logic lab=vssa}
T {sink, set by CMFB, density of the vbcm replica} 60 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -580 0 0 {name=M10 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -610 0 0 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 -550 0 0 {name=l42 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 -580 0 0 {name=l43 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 320 -580 0 0 {name=l44 sig_type=std_logic lab=vssa}
T {sink, twin of M9} 360 -600 0 0 0.2 0.2 {}
T {Capacitors, counts from the capacitor table} 700 -1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -1100 0 0 {name=C2AP model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {lab_pin.sym} 700 -1130 0 0 {name=l45 sig_type=std_logic lab=tpp}
C {lab_pin.sym} 700 -1070 0 0 {name=l46 sig_type=std_logic lab=c2ap}
T {C2a, 2 units, 1/2 of Cint2} 730 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -1100 0 0 {name=C2AN model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 -1130 0 0 {name=l47 sig_type=std_logic lab=tpn}
C {lab_pin.sym} 900 -1070 0 0 {name=l48 sig_type=std_logic lab=c2an}
T {C2a, twin} 930 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -1000 0 0 {name=C2BP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -1030 0 0 {name=l49 sig_type=std_logic lab=tpp}
C {lab_pin.sym} 700 -970 0 0 {name=l50 sig_type=std_logic lab=c2bp}
T {C2b, 1 unit, 1/4 of Cint2} 730 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -1000 0 0 {name=C2BN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -1030 0 0 {name=l51 sig_type=std_logic lab=tpn}
C {lab_pin.sym} 900 -970 0 0 {name=l52 sig_type=std_logic lab=c2bn}
T {C2b, twin} 930 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -880 0 0 {name=CI2P model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {lab_pin.sym} 700 -910 0 0 {name=l53 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 700 -850 0 0 {name=l54 sig_type=std_logic lab=y2p}
T {Cint2, 4 units} 730 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -880 0 0 {name=CI2N model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {lab_pin.sym} 900 -910 0 0 {name=l55 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 900 -850 0 0 {name=l56 sig_type=std_logic lab=y2n}
T {Cint2, twin} 930 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -760 0 0 {name=CL2P model=cap_mim_m3_1 W=3.85 L=3.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -790 0 0 {name=l57 sig_type=std_logic lab=y2p}
C {lab_pin.sym} 700 -730 0 0 {name=l58 sig_type=std_logic lab=vssa}
T {load, 32 fF, from an earlier capacitor table} 730 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -760 0 0 {name=CL2N model=cap_mim_m3_1 W=3.85 L=3.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -790 0 0 {name=l59 sig_type=std_logic lab=y2n}
C {lab_pin.sym} 900 -730 0 0 {name=l60 sig_type=std_logic lab=vssa}
T {load, twin} 930 -780 0 0 0.2 0.2 {}
T {Sampling and top-plate switches} 1200 -1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1100 0 0 {name=SAPN L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -1130 0 0 {name=l61 sig_type=std_logic lab=y1p}
C {lab_pin.sym} 1220 -1070 0 0 {name=l62 sig_type=std_logic lab=c2ap}
C {lab_pin.sym} 1180 -1100 0 0 {name=l63 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1220 -1100 0 0 {name=l64 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -1100 0 0 {name=SAPP L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -1130 0 0 {name=l65 sig_type=std_logic lab=c2ap}
C {lab_pin.sym} 1350 -1070 0 0 {name=l66 sig_type=std_logic lab=y1p}
C {lab_pin.sym} 1310 -1100 0 0 {name=l67 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1350 -1100 0 0 {name=l68 sig_type=std_logic lab=vdda}
T {samples y1, wide for the dead zone at ss_cold} 1400 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1000 0 0 {name=SANN L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 0 {name=l69 sig_type=std_logic lab=y1n}
C {lab_pin.sym} 1220 -970 0 0 {name=l70 sig_type=std_logic lab=c2an}
C {lab_pin.sym} 1180 -1000 0 0 {name=l71 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1220 -1000 0 0 {name=l72 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -1000 0 0 {name=SANP L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -1030 0 0 {name=l73 sig_type=std_logic lab=c2an}
C {lab_pin.sym} 1350 -970 0 0 {name=l74 sig_type=std_logic lab=y1n}
C {lab_pin.sym} 1310 -1000 0 0 {name=l75 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1350 -1000 0 0 {name=l76 sig_type=std_logic lab=vdda}
T {samples y1, twin} 1400 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -900 0 0 {name=SACPN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 0 {name=l77 sig_type=std_logic lab=c2ap}
C {lab_pin.sym} 1220 -870 0 0 {name=l78 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1180 -900 0 0 {name=l79 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1220 -900 0 0 {name=l80 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -900 0 0 {name=SACPP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -930 0 0 {name=l81 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1350 -870 0 0 {name=l82 sig_type=std_logic lab=c2ap}
C {lab_pin.sym} 1310 -900 0 0 {name=l83 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1350 -900 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {bottom plate to the y1 CM level} 1400 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -800 0 0 {name=SACNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 0 {name=l85 sig_type=std_logic lab=c2an}
C {lab_pin.sym} 1220 -770 0 0 {name=l86 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1180 -800 0 0 {name=l87 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1220 -800 0 0 {name=l88 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -800 0 0 {name=SACNP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -830 0 0 {name=l89 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1350 -770 0 0 {name=l90 sig_type=std_logic lab=c2an}
C {lab_pin.sym} 1310 -800 0 0 {name=l91 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1350 -800 0 0 {name=l92 sig_type=std_logic lab=vdda}
T {twin} 1400 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -700 0 0 {name=SBCPN L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 0 {name=l93 sig_type=std_logic lab=c2bp}
C {lab_pin.sym} 1220 -670 0 0 {name=l94 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 -700 0 0 {name=l95 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1220 -700 0 0 {name=l96 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -700 0 0 {name=SBCPP L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -730 0 0 {name=l97 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1350 -670 0 0 {name=l98 sig_type=std_logic lab=c2bp}
C {lab_pin.sym} 1310 -700 0 0 {name=l99 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1350 -700 0 0 {name=l100 sig_type=std_logic lab=vdda}
T {DAC cap to vcm, wide for the dead zone at ss_cold} 1400 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -600 0 0 {name=SBCNN L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l101 sig_type=std_logic lab=c2bn}
C {lab_pin.sym} 1220 -570 0 0 {name=l102 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1180 -600 0 0 {name=l103 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1220 -600 0 0 {name=l104 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -600 0 0 {name=SBCNP L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -630 0 0 {name=l105 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1350 -570 0 0 {name=l106 sig_type=std_logic lab=c2bn}
C {lab_pin.sym} 1310 -600 0 0 {name=l107 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1350 -600 0 0 {name=l108 sig_type=std_logic lab=vdda}
T {twin} 1400 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -500 0 0 {name=STCPN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l109 sig_type=std_logic lab=tpp}
C {lab_pin.sym} 1220 -470 0 0 {name=l110 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1180 -500 0 0 {name=l111 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1220 -500 0 0 {name=l112 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -500 0 0 {name=STCPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -530 0 0 {name=l113 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1350 -470 0 0 {name=l114 sig_type=std_logic lab=tpp}
C {lab_pin.sym} 1310 -500 0 0 {name=l115 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1350 -500 0 0 {name=l116 sig_type=std_logic lab=vdda}
T {top plate to vcmi, n side does the work} 1400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=STCNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l117 sig_type=std_logic lab=tpn}
C {lab_pin.sym} 1220 -370 0 0 {name=l118 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1180 -400 0 0 {name=l119 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1220 -400 0 0 {name=l120 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -400 0 0 {name=STCNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -430 0 0 {name=l121 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1350 -370 0 0 {name=l122 sig_type=std_logic lab=tpn}
C {lab_pin.sym} 1310 -400 0 0 {name=l123 sig_type=std_logic lab=p1eb}
C {lab_pin.sym} 1350 -400 0 0 {name=l124 sig_type=std_logic lab=vdda}
T {top plate, twin} 1400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -300 0 0 {name=STVPN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l125 sig_type=std_logic lab=tpp}
C {lab_pin.sym} 1220 -270 0 0 {name=l126 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1180 -300 0 0 {name=l127 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1220 -300 0 0 {name=l128 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -300 0 0 {name=STVPP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -330 0 0 {name=l129 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1350 -270 0 0 {name=l130 sig_type=std_logic lab=tpp}
C {lab_pin.sym} 1310 -300 0 0 {name=l131 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 1350 -300 0 0 {name=l132 sig_type=std_logic lab=vdda}
T {to virtual ground, p side passes the DAC kick} 1400 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=STVNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l133 sig_type=std_logic lab=tpn}
C {lab_pin.sym} 1220 -170 0 0 {name=l134 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1180 -200 0 0 {name=l135 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1220 -200 0 0 {name=l136 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -200 0 0 {name=STVNP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -230 0 0 {name=l137 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1350 -170 0 0 {name=l138 sig_type=std_logic lab=tpn}
C {lab_pin.sym} 1310 -200 0 0 {name=l139 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 1350 -200 0 0 {name=l140 sig_type=std_logic lab=vdda}
T {to virtual ground, twin} 1400 -220 0 0 0.2 0.2 {}
T {Common-mode reset} 1700 -1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -1100 0 0 {name=RVPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -1130 0 0 {name=l141 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1720 -1070 0 0 {name=l142 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1680 -1100 0 0 {name=l143 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1720 -1100 0 0 {name=l144 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1830 -1100 0 0 {name=RVPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1850 -1130 0 0 {name=l145 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1850 -1070 0 0 {name=l146 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1810 -1100 0 0 {name=l147 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1850 -1100 0 0 {name=l148 sig_type=std_logic lab=vdda}
T {reset, slow is fine} 1900 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -1000 0 0 {name=RVNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -1030 0 0 {name=l149 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1720 -970 0 0 {name=l150 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1680 -1000 0 0 {name=l151 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1720 -1000 0 0 {name=l152 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1830 -1000 0 0 {name=RVNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1850 -1030 0 0 {name=l153 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1850 -970 0 0 {name=l154 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1810 -1000 0 0 {name=l155 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1850 -1000 0 0 {name=l156 sig_type=std_logic lab=vdda}
T {reset, twin} 1900 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -900 0 0 {name=RYPN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -930 0 0 {name=l157 sig_type=std_logic lab=y2p}
C {lab_pin.sym} 1720 -870 0 0 {name=l158 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1680 -900 0 0 {name=l159 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1720 -900 0 0 {name=l160 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1830 -900 0 0 {name=RYPP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1850 -930 0 0 {name=l161 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1850 -870 0 0 {name=l162 sig_type=std_logic lab=y2p}
C {lab_pin.sym} 1810 -900 0 0 {name=l163 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1850 -900 0 0 {name=l164 sig_type=std_logic lab=vdda}
T {output reset} 1900 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -800 0 0 {name=RYNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -830 0 0 {name=l165 sig_type=std_logic lab=y2n}
C {lab_pin.sym} 1720 -770 0 0 {name=l166 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1680 -800 0 0 {name=l167 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1720 -800 0 0 {name=l168 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1830 -800 0 0 {name=RYNP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1850 -830 0 0 {name=l169 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1850 -770 0 0 {name=l170 sig_type=std_logic lab=y2n}
C {lab_pin.sym} 1810 -800 0 0 {name=l171 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1850 -800 0 0 {name=l172 sig_type=std_logic lab=vdda}
T {output reset, twin} 1900 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -700 0 0 {name=RCMN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -730 0 0 {name=l173 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1720 -670 0 0 {name=l174 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1680 -700 0 0 {name=l175 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1720 -700 0 0 {name=l176 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1830 -700 0 0 {name=RCMP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1850 -730 0 0 {name=l177 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1850 -670 0 0 {name=l178 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1810 -700 0 0 {name=l179 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1850 -700 0 0 {name=l180 sig_type=std_logic lab=vdda}
T {CMFB node to its reference} 1900 -720 0 0 0.2 0.2 {}
T {SC CMFB, pair A active in phase 2, pair B in phase 1} 2200 -1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -1100 0 0 {name=CAP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -1130 0 0 {name=l181 sig_type=std_logic lab=cat}
C {lab_pin.sym} 2200 -1070 0 0 {name=l182 sig_type=std_logic lab=cap}
T {one unit, keeps switch charge to a few mV of CM} 2230 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -1100 0 0 {name=CAN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -1130 0 0 {name=l183 sig_type=std_logic lab=cat}
C {lab_pin.sym} 2400 -1070 0 0 {name=l184 sig_type=std_logic lab=can}
T {twin} 2430 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -1000 0 0 {name=A1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -1030 0 0 {name=l185 sig_type=std_logic lab=cat}
C {lab_pin.sym} 2220 -970 0 0 {name=l186 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2180 -1000 0 0 {name=l187 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2220 -1000 0 0 {name=l188 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2330 -1000 0 0 {name=A1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2350 -1030 0 0 {name=l189 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2350 -970 0 0 {name=l190 sig_type=std_logic lab=cat}
C {lab_pin.sym} 2310 -1000 0 0 {name=l191 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2350 -1000 0 0 {name=l192 sig_type=std_logic lab=vdda}
T {near 0.65 V, n side} 2400 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -900 0 0 {name=A2N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -930 0 0 {name=l193 sig_type=std_logic lab=cap}
C {lab_pin.sym} 2220 -870 0 0 {name=l194 sig_type=std_logic lab=y2p}
C {lab_pin.sym} 2180 -900 0 0 {name=l195 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2220 -900 0 0 {name=l196 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2330 -900 0 0 {name=A2P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2350 -930 0 0 {name=l197 sig_type=std_logic lab=y2p}
C {lab_pin.sym} 2350 -870 0 0 {name=l198 sig_type=std_logic lab=cap}
C {lab_pin.sym} 2310 -900 0 0 {name=l199 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2350 -900 0 0 {name=l200 sig_type=std_logic lab=vdda}
T {to output, wide for mid-rail at ss_cold} 2400 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -800 0 0 {name=A3N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -830 0 0 {name=l201 sig_type=std_logic lab=can}
C {lab_pin.sym} 2220 -770 0 0 {name=l202 sig_type=std_logic lab=y2n}
C {lab_pin.sym} 2180 -800 0 0 {name=l203 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2220 -800 0 0 {name=l204 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2330 -800 0 0 {name=A3P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2350 -830 0 0 {name=l205 sig_type=std_logic lab=y2n}
C {lab_pin.sym} 2350 -770 0 0 {name=l206 sig_type=std_logic lab=can}
C {lab_pin.sym} 2310 -800 0 0 {name=l207 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2350 -800 0 0 {name=l208 sig_type=std_logic lab=vdda}
T {to output, wide for mid-rail at ss_cold, twin} 2400 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -700 0 0 {name=A4N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -730 0 0 {name=l209 sig_type=std_logic lab=cat}
C {lab_pin.sym} 2220 -670 0 0 {name=l210 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2180 -700 0 0 {name=l211 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2220 -700 0 0 {name=l212 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2330 -700 0 0 {name=A4P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2350 -730 0 0 {name=l213 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2350 -670 0 0 {name=l214 sig_type=std_logic lab=cat}
C {lab_pin.sym} 2310 -700 0 0 {name=l215 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2350 -700 0 0 {name=l216 sig_type=std_logic lab=vdda}
T {refresh from the bias replica} 2400 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -600 0 0 {name=A5N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 0 {name=l217 sig_type=std_logic lab=cap}
C {lab_pin.sym} 2220 -570 0 0 {name=l218 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2180 -600 0 0 {name=l219 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2220 -600 0 0 {name=l220 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2330 -600 0 0 {name=A5P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2350 -630 0 0 {name=l221 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2350 -570 0 0 {name=l222 sig_type=std_logic lab=cap}
C {lab_pin.sym} 2310 -600 0 0 {name=l223 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2350 -600 0 0 {name=l224 sig_type=std_logic lab=vdda}
T {refresh to vcmi, n side does the work} 2400 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -500 0 0 {name=A6N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 0 {name=l225 sig_type=std_logic lab=can}
C {lab_pin.sym} 2220 -470 0 0 {name=l226 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2180 -500 0 0 {name=l227 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2220 -500 0 0 {name=l228 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2330 -500 0 0 {name=A6P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2350 -530 0 0 {name=l229 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2350 -470 0 0 {name=l230 sig_type=std_logic lab=can}
C {lab_pin.sym} 2310 -500 0 0 {name=l231 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2350 -500 0 0 {name=l232 sig_type=std_logic lab=vdda}
T {refresh, twin} 2400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -1100 0 0 {name=CBP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -1130 0 0 {name=l233 sig_type=std_logic lab=cbt}
C {lab_pin.sym} 2700 -1070 0 0 {name=l234 sig_type=std_logic lab=cbp}
T {one unit} 2730 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -1100 0 0 {name=CBN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -1130 0 0 {name=l235 sig_type=std_logic lab=cbt}
C {lab_pin.sym} 2900 -1070 0 0 {name=l236 sig_type=std_logic lab=cbn}
T {twin} 2930 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -1000 0 0 {name=B1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -1030 0 0 {name=l237 sig_type=std_logic lab=cbt}
C {lab_pin.sym} 2720 -970 0 0 {name=l238 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2680 -1000 0 0 {name=l239 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2720 -1000 0 0 {name=l240 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2830 -1000 0 0 {name=B1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2850 -1030 0 0 {name=l241 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2850 -970 0 0 {name=l242 sig_type=std_logic lab=cbt}
C {lab_pin.sym} 2810 -1000 0 0 {name=l243 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2850 -1000 0 0 {name=l244 sig_type=std_logic lab=vdda}
T {near 0.65 V, n side} 2900 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -900 0 0 {name=B2N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -930 0 0 {name=l245 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 2720 -870 0 0 {name=l246 sig_type=std_logic lab=y2p}
C {lab_pin.sym} 2680 -900 0 0 {name=l247 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2720 -900 0 0 {name=l248 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2830 -900 0 0 {name=B2P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2850 -930 0 0 {name=l249 sig_type=std_logic lab=y2p}
C {lab_pin.sym} 2850 -870 0 0 {name=l250 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 2810 -900 0 0 {name=l251 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2850 -900 0 0 {name=l252 sig_type=std_logic lab=vdda}
T {to output, wide for mid-rail at ss_cold} 2900 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -800 0 0 {name=B3N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -830 0 0 {name=l253 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 2720 -770 0 0 {name=l254 sig_type=std_logic lab=y2n}
C {lab_pin.sym} 2680 -800 0 0 {name=l255 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2720 -800 0 0 {name=l256 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2830 -800 0 0 {name=B3P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2850 -830 0 0 {name=l257 sig_type=std_logic lab=y2n}
C {lab_pin.sym} 2850 -770 0 0 {name=l258 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 2810 -800 0 0 {name=l259 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2850 -800 0 0 {name=l260 sig_type=std_logic lab=vdda}
T {to output, wide for mid-rail at ss_cold, twin} 2900 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -700 0 0 {name=B4N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -730 0 0 {name=l261 sig_type=std_logic lab=cbt}
C {lab_pin.sym} 2720 -670 0 0 {name=l262 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2680 -700 0 0 {name=l263 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2720 -700 0 0 {name=l264 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2830 -700 0 0 {name=B4P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2850 -730 0 0 {name=l265 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 2850 -670 0 0 {name=l266 sig_type=std_logic lab=cbt}
C {lab_pin.sym} 2810 -700 0 0 {name=l267 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2850 -700 0 0 {name=l268 sig_type=std_logic lab=vdda}
T {refresh from the bias replica} 2900 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -600 0 0 {name=B5N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 0 {name=l269 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 2720 -570 0 0 {name=l270 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2680 -600 0 0 {name=l271 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2720 -600 0 0 {name=l272 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2830 -600 0 0 {name=B5P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2850 -630 0 0 {name=l273 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2850 -570 0 0 {name=l274 sig_type=std_logic lab=cbp}
C {lab_pin.sym} 2810 -600 0 0 {name=l275 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2850 -600 0 0 {name=l276 sig_type=std_logic lab=vdda}
T {refresh to vcmi, n side does the work} 2900 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -500 0 0 {name=B6N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 0 {name=l277 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 2720 -470 0 0 {name=l278 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2680 -500 0 0 {name=l279 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2720 -500 0 0 {name=l280 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2830 -500 0 0 {name=B6P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2850 -530 0 0 {name=l281 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 2850 -470 0 0 {name=l282 sig_type=std_logic lab=cbn}
C {lab_pin.sym} 2810 -500 0 0 {name=l283 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2850 -500 0 0 {name=l284 sig_type=std_logic lab=vdda}
T {refresh, twin} 2900 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -640 0 0 {name=CCP model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {lab_pin.sym} 700 -670 0 0 {name=lcc1 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 700 -610 0 0 {name=lcc2 sig_type=std_logic lab=y2p}
T {CMFB sense, 2 units, top plate on cmfb: raises the outputs' share of cmfb from 0.35 to 0.41} 730 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -640 0 0 {name=CCN model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {lab_pin.sym} 900 -670 0 0 {name=lcc3 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 900 -610 0 0 {name=lcc4 sig_type=std_logic lab=y2n}
T {CMFB sense, twin} 930 -660 0 0 0.2 0.2 {}
