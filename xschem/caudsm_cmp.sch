v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {opin.sym} -400 120 0 0 {name=p4 lab=d}
C {opin.sym} -400 160 0 0 {name=p5 lab=db}
C {opin.sym} -400 200 0 0 {name=p6 lab=dout}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vssa}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vddd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vssd}
T {StrongARM front (vdda)} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 20 -390 0 1 {name=l2 lab=xm}
C {lab_pin.sym} -20 -420 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 -420 0 1 {name=l4 lab=vdda}
T {precharges xm, small for kickback} 90 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -420 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -450 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 520 -390 0 1 {name=l6 lab=xp}
C {lab_pin.sym} 480 -420 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 520 -420 0 1 {name=l8 lab=vdda}
T {precharges xp, matches M9} 590 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 20 -230 0 1 {name=l10 lab=om}
C {lab_pin.sym} -20 -260 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 20 -260 0 1 {name=l12 lab=vdda}
T {resets om, ample for 31 ns of reset} 90 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -260 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -290 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 520 -230 0 1 {name=l14 lab=op}
C {lab_pin.sym} 480 -260 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 520 -260 0 1 {name=l16 lab=vdda}
T {resets op, matches M7} 590 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 20 -70 0 1 {name=l18 lab=om}
C {lab_pin.sym} -20 -100 0 0 {name=l19 lab=op}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=vdda}
T {latch pull-up, minimum L for speed} 90 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 520 -70 0 1 {name=l22 lab=op}
C {lab_pin.sym} 480 -100 0 0 {name=l23 lab=om}
C {lab_pin.sym} 520 -100 0 1 {name=l24 lab=vdda}
T {twin of M5} 590 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l25 lab=om}
C {lab_pin.sym} 20 90 0 1 {name=l26 lab=xm}
C {lab_pin.sym} -20 60 0 0 {name=l27 lab=op}
C {lab_pin.sym} 20 60 0 1 {name=l28 lab=vssa}
T {pull-down gm for fast regeneration} 90 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l29 lab=op}
C {lab_pin.sym} 520 90 0 1 {name=l30 lab=xp}
C {lab_pin.sym} 480 60 0 0 {name=l31 lab=om}
C {lab_pin.sym} 520 60 0 1 {name=l32 lab=vssa}
T {twin of M3} 590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M1 L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=xm}
C {lab_pin.sym} 20 250 0 1 {name=l34 lab=tail}
C {lab_pin.sym} -20 220 0 0 {name=l35 lab=inp}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=vssa}
T {lvt for 0.7 V cm, 3 um2 for offset} 90 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 220 0 0 {name=M2 L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 520 250 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 480 220 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 520 220 0 1 {name=l40 lab=vssa}
T {twin of M1, own instance} 590 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 380 0 0 {name=M11 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 350 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 270 410 0 1 {name=l42 lab=vssa}
C {lab_pin.sym} 230 380 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 270 380 0 1 {name=l44 lab=vssa}
T {tail switch, sets the integration current} 340 360 0 0 0.2 0.2 {}
T {isolating inverters (vddd)} 1100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -260 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -290 0 1 {name=l45 lab=vddd}
C {lab_pin.sym} 1120 -230 0 1 {name=l46 lab=s}
C {lab_pin.sym} 1080 -260 0 0 {name=l47 lab=om}
C {lab_pin.sym} 1120 -260 0 1 {name=l48 lab=vddd}
T {weak, keeps the trip point low} 1190 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l49 lab=s}
C {lab_pin.sym} 1120 -70 0 1 {name=l50 lab=vssd}
C {lab_pin.sym} 1080 -100 0 0 {name=l51 lab=om}
C {lab_pin.sym} 1120 -100 0 1 {name=l52 lab=vssd}
T {low trip point ignores the cm dip} 1190 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 60 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l53 lab=vddd}
C {lab_pin.sym} 1120 90 0 1 {name=l54 lab=sb}
C {lab_pin.sym} 1080 60 0 0 {name=l55 lab=s}
C {lab_pin.sym} 1120 60 0 1 {name=l56 lab=vddd}
T {restores active-low set} 1190 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 0 0 {name=M29 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 1120 250 0 1 {name=l58 lab=vssd}
C {lab_pin.sym} 1080 220 0 0 {name=l59 lab=s}
C {lab_pin.sym} 1120 220 0 1 {name=l60 lab=vssd}
T {restores active-low set} 1190 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -260 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -290 0 1 {name=l61 lab=vddd}
C {lab_pin.sym} 1620 -230 0 1 {name=l62 lab=r}
C {lab_pin.sym} 1580 -260 0 0 {name=l63 lab=op}
C {lab_pin.sym} 1620 -260 0 1 {name=l64 lab=vddd}
T {twin of M26} 1690 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l65 lab=r}
C {lab_pin.sym} 1620 -70 0 1 {name=l66 lab=vssd}
C {lab_pin.sym} 1580 -100 0 0 {name=l67 lab=op}
C {lab_pin.sym} 1620 -100 0 1 {name=l68 lab=vssd}
T {twin of M27} 1690 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 60 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l69 lab=vddd}
C {lab_pin.sym} 1620 90 0 1 {name=l70 lab=rb}
C {lab_pin.sym} 1580 60 0 0 {name=l71 lab=r}
C {lab_pin.sym} 1620 60 0 1 {name=l72 lab=vddd}
T {twin of M28} 1690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l73 lab=rb}
C {lab_pin.sym} 1620 250 0 1 {name=l74 lab=vssd}
C {lab_pin.sym} 1580 220 0 0 {name=l75 lab=r}
C {lab_pin.sym} 1620 220 0 1 {name=l76 lab=vssd}
T {twin of M29} 1690 200 0 0 0.2 0.2 {}
T {NAND SR latch (vddd)} 2100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -260 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -290 0 1 {name=l77 lab=vddd}
C {lab_pin.sym} 2120 -230 0 1 {name=l78 lab=d}
C {lab_pin.sym} 2080 -260 0 0 {name=l79 lab=sb}
C {lab_pin.sym} 2120 -260 0 1 {name=l80 lab=vddd}
T {set pull-up, drives 20 fF and buffer} 2190 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l81 lab=vddd}
C {lab_pin.sym} 2120 -70 0 1 {name=l82 lab=d}
C {lab_pin.sym} 2080 -100 0 0 {name=l83 lab=db}
C {lab_pin.sym} 2120 -100 0 1 {name=l84 lab=vddd}
T {hold pull-up} 2190 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 60 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l85 lab=d}
C {lab_pin.sym} 2120 90 0 1 {name=l86 lab=na}
C {lab_pin.sym} 2080 60 0 0 {name=l87 lab=db}
C {lab_pin.sym} 2120 60 0 1 {name=l88 lab=vssd}
T {stacked, so 1.5x the pfet width} 2190 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l89 lab=na}
C {lab_pin.sym} 2120 250 0 1 {name=l90 lab=vssd}
C {lab_pin.sym} 2080 220 0 0 {name=l91 lab=sb}
C {lab_pin.sym} 2120 220 0 1 {name=l92 lab=vssd}
T {same as M14} 2190 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -260 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -290 0 1 {name=l93 lab=vddd}
C {lab_pin.sym} 2620 -230 0 1 {name=l94 lab=db}
C {lab_pin.sym} 2580 -260 0 0 {name=l95 lab=rb}
C {lab_pin.sym} 2620 -260 0 1 {name=l96 lab=vddd}
T {twin of M12} 2690 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l97 lab=vddd}
C {lab_pin.sym} 2620 -70 0 1 {name=l98 lab=db}
C {lab_pin.sym} 2580 -100 0 0 {name=l99 lab=d}
C {lab_pin.sym} 2620 -100 0 1 {name=l100 lab=vddd}
T {twin of M13} 2690 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 60 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l101 lab=db}
C {lab_pin.sym} 2620 90 0 1 {name=l102 lab=nb}
C {lab_pin.sym} 2580 60 0 0 {name=l103 lab=d}
C {lab_pin.sym} 2620 60 0 1 {name=l104 lab=vssd}
T {twin of M14} 2690 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 220 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 190 0 1 {name=l105 lab=nb}
C {lab_pin.sym} 2620 250 0 1 {name=l106 lab=vssd}
C {lab_pin.sym} 2580 220 0 0 {name=l107 lab=rb}
C {lab_pin.sym} 2620 220 0 1 {name=l108 lab=vssd}
T {twin of M15} 2690 200 0 0 0.2 0.2 {}
T {dout buffer (vddd)} 3100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -260 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -290 0 1 {name=l109 lab=vddd}
C {lab_pin.sym} 3120 -230 0 1 {name=l110 lab=dn}
C {lab_pin.sym} 3080 -260 0 0 {name=l111 lab=d}
C {lab_pin.sym} 3120 -260 0 1 {name=l112 lab=vddd}
T {small first stage, light load on d} 3190 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -100 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -130 0 1 {name=l113 lab=dn}
C {lab_pin.sym} 3120 -70 0 1 {name=l114 lab=vssd}
C {lab_pin.sym} 3080 -100 0 0 {name=l115 lab=d}
C {lab_pin.sym} 3120 -100 0 1 {name=l116 lab=vssd}
T {small first stage} 3190 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 60 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 30 0 1 {name=l117 lab=vddd}
C {lab_pin.sym} 3120 90 0 1 {name=l118 lab=dout}
C {lab_pin.sym} 3080 60 0 0 {name=l119 lab=dn}
C {lab_pin.sym} 3120 60 0 1 {name=l120 lab=vddd}
T {drives the 20 fF pin load} 3190 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 220 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 190 0 1 {name=l121 lab=dout}
C {lab_pin.sym} 3120 250 0 1 {name=l122 lab=vssd}
C {lab_pin.sym} 3080 220 0 0 {name=l123 lab=dn}
C {lab_pin.sym} 3120 220 0 1 {name=l124 lab=vssd}
T {drives the 20 fF pin load} 3190 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -260 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -290 0 1 {name=l125 lab=vddd}
C {lab_pin.sym} 3620 -230 0 1 {name=l126 lab=dbn}
C {lab_pin.sym} 3580 -260 0 0 {name=l127 lab=db}
C {lab_pin.sym} 3620 -260 0 1 {name=l128 lab=vddd}
T {dummy, loads db like M20 loads d} 3690 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 1 {name=l129 lab=dbn}
C {lab_pin.sym} 3620 -70 0 1 {name=l130 lab=vssd}
C {lab_pin.sym} 3580 -100 0 0 {name=l131 lab=db}
C {lab_pin.sym} 3620 -100 0 1 {name=l132 lab=vssd}
T {dummy, loads db like M21 loads d} 3690 -120 0 0 0.2 0.2 {}
