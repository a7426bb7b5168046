v {xschem version=3.4.5 file_version=1.2}
C {sky130_fd_pr/nfet_01v8.sym} 150 -780 0 0 {name=M0 L=1 W=80 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -580 0 0 {name=M10 L=1 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -1100 0 0 {name=CS1P model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -980 0 0 {name=CI1P model=cap_mim_m3_1 W=5 L=5 MF=8 spiceprefix=X}
