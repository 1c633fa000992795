v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -430 320 -480 {lab=T1}
N 160 -480 320 -480 {lab=T1}
N 320 -370 320 -320 {lab=B1}
N 160 -320 320 -320 {lab=B1}
N 720 -430 720 -480 {lab=T2}
N 560 -480 720 -480 {lab=T2}
N 720 -370 720 -320 {lab=B2}
N 560 -320 720 -320 {lab=B2}
C {iopin.sym} 160 -480 0 1 {name=p1 lab=T1}
C {iopin.sym} 160 -320 0 1 {name=p2 lab=B1}
C {iopin.sym} 560 -480 0 1 {name=p3 lab=T2}
C {iopin.sym} 560 -320 0 1 {name=p4 lab=B2}
C {iopin.sym} 160 -240 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -400 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -400 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
