v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1-bit DAC: vrefp or vrefn on the DAC capacitors by D in phase 2} -400 -1200 0 0 0.4 0.4 {}
C {ipin.sym} -400 -1100 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -1080 0 0 {name=p2 lab=db}
C {ipin.sym} -400 -1060 0 0 {name=p3 lab=p2}
C {ipin.sym} -400 -1040 0 0 {name=p4 lab=p2b}
C {ipin.sym} -400 -1020 0 0 {name=p5 lab=vrefp}
C {ipin.sym} -400 -1000 0 0 {name=p6 lab=vrefn}
C {iopin.sym} -400 -980 0 0 {name=p7 lab=cs1bp}
C {iopin.sym} -400 -960 0 0 {name=p8 lab=cs1bn}
C {iopin.sym} -400 -940 0 0 {name=p9 lab=c2bp}
C {iopin.sym} -400 -920 0 0 {name=p10 lab=c2bn}
C {iopin.sym} -400 -900 0 0 {name=p11 lab=vddd}
C {iopin.sym} -400 -880 0 0 {name=p12 lab=vssd}
C {iopin.sym} -400 -860 0 0 {name=p13 lab=vdda}
C {iopin.sym} -400 -840 0 0 {name=p14 lab=vssa}
T {Gating: hi = p2 and d, lo = p2 and db} 0 -1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1100 0 0 {name=MN1A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 0 {name=l1 sig_type=std_logic lab=hib}
C {lab_pin.sym} 20 -1070 0 0 {name=l2 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 -1100 0 0 {name=l3 sig_type=std_logic lab=p2}
C {lab_pin.sym} 20 -1100 0 0 {name=l4 sig_type=std_logic lab=vssd}
T {NAND, minimum} 60 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1000 0 0 {name=MN1B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 -970 0 0 {name=l6 sig_type=std_logic lab=vssd}
C {lab_pin.sym} -20 -1000 0 0 {name=l7 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -1000 0 0 {name=l8 sig_type=std_logic lab=vssd}
T {NAND, minimum} 60 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1100 0 0 {name=MP1A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1130 0 0 {name=l9 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 220 -1070 0 0 {name=l10 sig_type=std_logic lab=hib}
C {lab_pin.sym} 180 -1100 0 0 {name=l11 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 -1100 0 0 {name=l12 sig_type=std_logic lab=vddd}
T {NAND, minimum} 260 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=MP1B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1030 0 0 {name=l13 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 220 -970 0 0 {name=l14 sig_type=std_logic lab=hib}
C {lab_pin.sym} 180 -1000 0 0 {name=l15 sig_type=std_logic lab=d}
C {lab_pin.sym} 220 -1000 0 0 {name=l16 sig_type=std_logic lab=vddd}
T {NAND, minimum} 260 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -880 0 0 {name=MN1I L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -910 0 0 {name=l17 sig_type=std_logic lab=hi}
C {lab_pin.sym} 20 -850 0 0 {name=l18 sig_type=std_logic lab=vssd}
C {lab_pin.sym} -20 -880 0 0 {name=l19 sig_type=std_logic lab=hib}
C {lab_pin.sym} 20 -880 0 0 {name=l20 sig_type=std_logic lab=vssd}
T {drives four gates, 40 fF} 60 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -880 0 0 {name=MP1I L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -910 0 0 {name=l21 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 220 -850 0 0 {name=l22 sig_type=std_logic lab=hi}
C {lab_pin.sym} 180 -880 0 0 {name=l23 sig_type=std_logic lab=hib}
C {lab_pin.sym} 220 -880 0 0 {name=l24 sig_type=std_logic lab=vddd}
T {drives four gates, 40 fF} 260 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1100 0 0 {name=MN2A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -1130 0 0 {name=l25 sig_type=std_logic lab=lob}
C {lab_pin.sym} 520 -1070 0 0 {name=l26 sig_type=std_logic lab=x2}
C {lab_pin.sym} 480 -1100 0 0 {name=l27 sig_type=std_logic lab=p2}
C {lab_pin.sym} 520 -1100 0 0 {name=l28 sig_type=std_logic lab=vssd}
T {NAND, minimum} 560 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1000 0 0 {name=MN2B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -1030 0 0 {name=l29 sig_type=std_logic lab=x2}
C {lab_pin.sym} 520 -970 0 0 {name=l30 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 480 -1000 0 0 {name=l31 sig_type=std_logic lab=db}
C {lab_pin.sym} 520 -1000 0 0 {name=l32 sig_type=std_logic lab=vssd}
T {NAND, minimum} 560 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1100 0 0 {name=MP2A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -1130 0 0 {name=l33 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 720 -1070 0 0 {name=l34 sig_type=std_logic lab=lob}
C {lab_pin.sym} 680 -1100 0 0 {name=l35 sig_type=std_logic lab=p2}
C {lab_pin.sym} 720 -1100 0 0 {name=l36 sig_type=std_logic lab=vddd}
T {NAND, minimum} 760 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -1000 0 0 {name=MP2B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -1030 0 0 {name=l37 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 720 -970 0 0 {name=l38 sig_type=std_logic lab=lob}
C {lab_pin.sym} 680 -1000 0 0 {name=l39 sig_type=std_logic lab=db}
C {lab_pin.sym} 720 -1000 0 0 {name=l40 sig_type=std_logic lab=vddd}
T {NAND, minimum} 760 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -880 0 0 {name=MN2I L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -910 0 0 {name=l41 sig_type=std_logic lab=lo}
C {lab_pin.sym} 520 -850 0 0 {name=l42 sig_type=std_logic lab=vssd}
C {lab_pin.sym} 480 -880 0 0 {name=l43 sig_type=std_logic lab=lob}
C {lab_pin.sym} 520 -880 0 0 {name=l44 sig_type=std_logic lab=vssd}
T {drives four gates, 40 fF} 560 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -880 0 0 {name=MP2I L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -910 0 0 {name=l45 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 720 -850 0 0 {name=l46 sig_type=std_logic lab=lo}
C {lab_pin.sym} 680 -880 0 0 {name=l47 sig_type=std_logic lab=lob}
C {lab_pin.sym} 720 -880 0 0 {name=l48 sig_type=std_logic lab=vddd}
T {drives four gates, 40 fF} 760 -900 0 0 0.2 0.2 {}
T {Reference switches, sized for 1/5 of the OTA time constant} 1200 -1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1100 0 0 {name=S1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -1130 0 0 {name=l49 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1220 -1070 0 0 {name=l50 sig_type=std_logic lab=cs1bp}
C {lab_pin.sym} 1180 -1100 0 0 {name=l51 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1220 -1100 0 0 {name=l52 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -1100 0 0 {name=S1P L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -1130 0 0 {name=l53 sig_type=std_logic lab=cs1bp}
C {lab_pin.sym} 1350 -1070 0 0 {name=l54 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1310 -1100 0 0 {name=l55 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1350 -1100 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {1.35 V, p side does the work} 1400 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1000 0 0 {name=S2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 0 {name=l57 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1220 -970 0 0 {name=l58 sig_type=std_logic lab=cs1bp}
C {lab_pin.sym} 1180 -1000 0 0 {name=l59 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1220 -1000 0 0 {name=l60 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -1000 0 0 {name=S2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -1030 0 0 {name=l61 sig_type=std_logic lab=cs1bp}
C {lab_pin.sym} 1350 -970 0 0 {name=l62 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1310 -1000 0 0 {name=l63 sig_type=std_logic lab=lob}
C {lab_pin.sym} 1350 -1000 0 0 {name=l64 sig_type=std_logic lab=vdda}
T {0.45 V, n side does the work} 1400 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -900 0 0 {name=S3N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 0 {name=l65 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1220 -870 0 0 {name=l66 sig_type=std_logic lab=cs1bn}
C {lab_pin.sym} 1180 -900 0 0 {name=l67 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1220 -900 0 0 {name=l68 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -900 0 0 {name=S3P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -930 0 0 {name=l69 sig_type=std_logic lab=cs1bn}
C {lab_pin.sym} 1350 -870 0 0 {name=l70 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1310 -900 0 0 {name=l71 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1350 -900 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {0.45 V} 1400 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -800 0 0 {name=S4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 0 {name=l73 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1220 -770 0 0 {name=l74 sig_type=std_logic lab=cs1bn}
C {lab_pin.sym} 1180 -800 0 0 {name=l75 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1220 -800 0 0 {name=l76 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -800 0 0 {name=S4P L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -830 0 0 {name=l77 sig_type=std_logic lab=cs1bn}
C {lab_pin.sym} 1350 -770 0 0 {name=l78 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1310 -800 0 0 {name=l79 sig_type=std_logic lab=lob}
C {lab_pin.sym} 1350 -800 0 0 {name=l80 sig_type=std_logic lab=vdda}
T {1.35 V} 1400 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -700 0 0 {name=S5N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 0 {name=l81 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1220 -670 0 0 {name=l82 sig_type=std_logic lab=c2bp}
C {lab_pin.sym} 1180 -700 0 0 {name=l83 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1220 -700 0 0 {name=l84 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -700 0 0 {name=S5P L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -730 0 0 {name=l85 sig_type=std_logic lab=c2bp}
C {lab_pin.sym} 1350 -670 0 0 {name=l86 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1310 -700 0 0 {name=l87 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1350 -700 0 0 {name=l88 sig_type=std_logic lab=vdda}
T {C2b is half of Cs1, same switch is ample} 1400 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -600 0 0 {name=S6N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l89 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1220 -570 0 0 {name=l90 sig_type=std_logic lab=c2bp}
C {lab_pin.sym} 1180 -600 0 0 {name=l91 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1220 -600 0 0 {name=l92 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -600 0 0 {name=S6P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -630 0 0 {name=l93 sig_type=std_logic lab=c2bp}
C {lab_pin.sym} 1350 -570 0 0 {name=l94 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1310 -600 0 0 {name=l95 sig_type=std_logic lab=lob}
C {lab_pin.sym} 1350 -600 0 0 {name=l96 sig_type=std_logic lab=vdda}
T {0.45 V} 1400 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -500 0 0 {name=S7N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l97 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1220 -470 0 0 {name=l98 sig_type=std_logic lab=c2bn}
C {lab_pin.sym} 1180 -500 0 0 {name=l99 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1220 -500 0 0 {name=l100 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -500 0 0 {name=S7P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -530 0 0 {name=l101 sig_type=std_logic lab=c2bn}
C {lab_pin.sym} 1350 -470 0 0 {name=l102 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1310 -500 0 0 {name=l103 sig_type=std_logic lab=hib}
C {lab_pin.sym} 1350 -500 0 0 {name=l104 sig_type=std_logic lab=vdda}
T {0.45 V} 1400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -400 0 0 {name=S8N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l105 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1220 -370 0 0 {name=l106 sig_type=std_logic lab=c2bn}
C {lab_pin.sym} 1180 -400 0 0 {name=l107 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1220 -400 0 0 {name=l108 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -400 0 0 {name=S8P L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 -430 0 0 {name=l109 sig_type=std_logic lab=c2bn}
C {lab_pin.sym} 1350 -370 0 0 {name=l110 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1310 -400 0 0 {name=l111 sig_type=std_logic lab=lob}
C {lab_pin.sym} 1350 -400 0 0 {name=l112 sig_type=std_logic lab=vdda}
T {1.35 V} 1400 -420 0 0 0.2 0.2 {}
