v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -430 320 -480 {lab=T}
N 320 -370 320 -320 {lab=B}
N 440 -430 440 -480 {lab=T}
N 440 -370 440 -320 {lab=B}
N 560 -430 560 -480 {lab=T}
N 560 -370 560 -320 {lab=B}
N 680 -430 680 -480 {lab=T}
N 680 -370 680 -320 {lab=B}
N 160 -480 320 -480 {lab=T}
N 320 -480 440 -480 {lab=T}
N 440 -480 560 -480 {lab=T}
N 560 -480 680 -480 {lab=T}
N 160 -320 320 -320 {lab=B}
N 320 -320 440 -320 {lab=B}
N 440 -320 560 -320 {lab=B}
N 560 -320 680 -320 {lab=B}
N 320 -190 320 -240 {lab=VSS}
N 320 -130 320 -80 {lab=VSS}
N 320 -30 320 -80 {lab=VSS}
N 320 30 320 80 {lab=VSS}
N 440 -190 440 -240 {lab=VSS}
N 440 -130 440 -80 {lab=VSS}
N 440 -30 440 -80 {lab=VSS}
N 440 30 440 80 {lab=VSS}
N 560 -190 560 -240 {lab=VSS}
N 560 -130 560 -80 {lab=VSS}
N 560 -30 560 -80 {lab=VSS}
N 560 30 560 80 {lab=VSS}
N 680 -190 680 -240 {lab=VSS}
N 680 -130 680 -80 {lab=VSS}
N 680 -30 680 -80 {lab=VSS}
N 680 30 680 80 {lab=VSS}
N 800 -190 800 -240 {lab=VSS}
N 800 -130 800 -80 {lab=VSS}
N 800 -30 800 -80 {lab=VSS}
N 800 30 800 80 {lab=VSS}
N 920 -190 920 -240 {lab=VSS}
N 920 -130 920 -80 {lab=VSS}
N 920 -30 920 -80 {lab=VSS}
N 920 30 920 80 {lab=VSS}
N 160 -240 240 -240 {lab=VSS}
N 240 -240 240 -80 {lab=VSS}
N 240 -80 240 80 {lab=VSS}
N 240 -240 320 -240 {lab=VSS}
N 320 -240 440 -240 {lab=VSS}
N 440 -240 560 -240 {lab=VSS}
N 560 -240 680 -240 {lab=VSS}
N 680 -240 800 -240 {lab=VSS}
N 800 -240 920 -240 {lab=VSS}
N 240 -80 320 -80 {lab=VSS}
N 320 -80 440 -80 {lab=VSS}
N 440 -80 560 -80 {lab=VSS}
N 560 -80 680 -80 {lab=VSS}
N 680 -80 800 -80 {lab=VSS}
N 800 -80 920 -80 {lab=VSS}
N 240 80 320 80 {lab=VSS}
N 320 80 440 80 {lab=VSS}
N 440 80 560 80 {lab=VSS}
N 560 80 680 80 {lab=VSS}
N 680 80 800 80 {lab=VSS}
N 800 80 920 80 {lab=VSS}
C {iopin.sym} 160 -480 0 1 {name=p1 lab=T}
C {iopin.sym} 160 -320 0 1 {name=p2 lab=B}
C {iopin.sym} 160 -240 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -400 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -400 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -400 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -400 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -160 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -160 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -160 0 0 {name=C7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -160 0 0 {name=C8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -160 0 0 {name=C9 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -160 0 0 {name=C10 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C11 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=C12 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=C13 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=C14 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C15 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 0 0 0 {name=C16 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
