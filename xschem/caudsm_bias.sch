v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: ibias diode, one leg for each gate line, en gating} -400 -1200 0 0 0.4 0.4 {}
C {iopin.sym} -400 -1100 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 -1080 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -1070 0 0 {name=p3 lab=vcmi}
C {opin.sym} -400 -1060 0 0 {name=p4 lab=vbp}
C {opin.sym} -400 -1040 0 0 {name=p5 lab=vbpc}
C {opin.sym} -400 -1020 0 0 {name=p6 lab=vbnc}
C {opin.sym} -400 -1000 0 0 {name=p7 lab=vbn}
C {opin.sym} -400 -980 0 0 {name=p8 lab=vbcm}
C {iopin.sym} -400 -960 0 0 {name=p9 lab=vdda}
C {iopin.sym} -400 -940 0 0 {name=p10 lab=vssa}
T {Enable} 0 -1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1100 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -1070 0 0 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -1100 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -1100 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {inverter, minimum} 60 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1100 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1130 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 -1070 0 0 {name=l6 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 180 -1100 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 -1100 0 0 {name=l8 sig_type=std_logic lab=vssa}
T {inverter, minimum} 260 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1100 0 0 {name=MOFF0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1130 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 -1070 0 0 {name=l10 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 380 -1100 0 0 {name=l11 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 -1100 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {parks ibias at ground while off} 460 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1100 0 0 {name=MOFF1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1130 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 -1070 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 -1100 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 -1100 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {pulls vbp up while off} 660 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1100 0 0 {name=MOFF2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1130 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 -1070 0 0 {name=l18 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 780 -1100 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 -1100 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {pulls vbpc up while off} 860 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1100 0 0 {name=MOFF3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1130 0 0 {name=l21 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1020 -1070 0 0 {name=l22 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 980 -1100 0 0 {name=l23 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 -1100 0 0 {name=l24 sig_type=std_logic lab=vssa}
T {pulls vbnc down while off} 1060 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1100 0 0 {name=MOFF4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1130 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 -1070 0 0 {name=l26 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 -1100 0 0 {name=l27 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 -1100 0 0 {name=l28 sig_type=std_logic lab=vssa}
T {pulls vbn down while off} 1260 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1100 0 0 {name=MOFF5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1130 0 0 {name=l29 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1420 -1070 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1380 -1100 0 0 {name=l31 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 -1100 0 0 {name=l32 sig_type=std_logic lab=vssa}
T {pulls vbcm down while off} 1460 -1120 0 0 0.2 0.2 {}
T {Master diode, 20 uA in 8 fingers of 2.5 uA} 0 -950 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -880 0 0 {name=MB0 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -910 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -850 0 0 {name=l34 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -20 -880 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -880 0 0 {name=l36 sig_type=std_logic lab=vssa}
T {finger matches tail and sinks} 60 -900 0 0 0.2 0.2 {}
T {vbp leg, 15 uA} 300 -950 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -780 0 0 {name=MN1 L=1 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -810 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -750 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 280 -780 0 0 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -780 0 0 {name=l40 sig_type=std_logic lab=vssa}
T {6 fingers} 360 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -880 0 0 {name=MP1 L=1 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -910 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -850 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -880 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 -880 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {same finger as the OTA sources} 360 -900 0 0 0.2 0.2 {}
T {vbpc leg, 2.5 uA} 600 -950 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -780 0 0 {name=MN2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -810 0 0 {name=l45 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 620 -750 0 0 {name=l46 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 580 -780 0 0 {name=l47 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -780 0 0 {name=l48 sig_type=std_logic lab=vssa}
T {1 finger} 660 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -880 0 0 {name=MP2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -910 0 0 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 -850 0 0 {name=l50 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 580 -880 0 0 {name=l51 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 620 -880 0 0 {name=l52 sig_type=std_logic lab=vdda}
T {sets 0.21 to 0.36 V across the sources} 660 -900 0 0 0.2 0.2 {}
T {vbnc leg, 2.5 uA} 900 -950 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -880 0 0 {name=MP3 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -910 0 0 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 -850 0 0 {name=l54 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 880 -880 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 -880 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {1 finger} 960 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -780 0 0 {name=MN3 L=2 W=0.85 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -810 0 0 {name=l57 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 920 -750 0 0 {name=l58 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 880 -780 0 0 {name=l59 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 920 -780 0 0 {name=l60 sig_type=std_logic lab=vssa}
T {sets 0.10 to 0.16 V across the sinks} 960 -800 0 0 0.2 0.2 {}
T {vbn leg, 10 uA} 1200 -950 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -880 0 0 {name=MP4 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -910 0 0 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 -850 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 -880 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -880 0 0 {name=l64 sig_type=std_logic lab=vdda}
T {4 fingers} 1260 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -780 0 0 {name=MN4 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -810 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 -750 0 0 {name=l66 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1180 -780 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 -780 0 0 {name=l68 sig_type=std_logic lab=vssa}
T {tail finger} 1260 -800 0 0 0.2 0.2 {}
T {vbcm: replica of one OTA half at 10 uA a branch} 1500 -950 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -880 0 0 {name=MP5 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -910 0 0 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1520 -850 0 0 {name=l70 sig_type=std_logic lab=rf}
C {lab_pin.sym} 1480 -880 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 -880 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {source, 20 uA, four times the fingers for matching} 1560 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -780 0 0 {name=MN5I L=0.3 W=10.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -810 0 0 {name=l73 sig_type=std_logic lab=rf}
C {lab_pin.sym} 1520 -750 0 0 {name=l74 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1480 -780 0 0 {name=l75 sig_type=std_logic lab=vcmi}
C {lab_pin.sym} 1520 -780 0 0 {name=l76 sig_type=std_logic lab=vssa}
T {input at vcmi, density of the OTA pair} 1560 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -680 0 0 {name=MN5T L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -710 0 0 {name=l77 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1520 -650 0 0 {name=l78 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1480 -680 0 0 {name=l79 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 -680 0 0 {name=l80 sig_type=std_logic lab=vssa}
T {four tail fingers, see the OTA tail's drain voltage} 1560 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -880 0 0 {name=MP5C L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -910 0 0 {name=l81 sig_type=std_logic lab=rf}
C {lab_pin.sym} 1820 -850 0 0 {name=l82 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1780 -880 0 0 {name=l83 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1820 -880 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {eight cascode fingers} 1860 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -780 0 0 {name=MN5C L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -810 0 0 {name=l85 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1820 -750 0 0 {name=l86 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1780 -780 0 0 {name=l87 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1820 -780 0 0 {name=l88 sig_type=std_logic lab=vssa}
T {eight cascode fingers} 1860 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -680 0 0 {name=MN5S L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -710 0 0 {name=l89 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1820 -650 0 0 {name=l90 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1780 -680 0 0 {name=l91 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1820 -680 0 0 {name=l92 sig_type=std_logic lab=vssa}
T {eight sink fingers, diode through the cascode; the area sets vbcm mismatch} 1860 -700 0 0 0.2 0.2 {}
