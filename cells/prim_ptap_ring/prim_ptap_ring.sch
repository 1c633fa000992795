v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 340 -430 340 -480 {lab=D}
N 160 -480 340 -480 {lab=D}
N 160 -400 300 -400 {lab=G}
N 340 -370 340 -320 {lab=S}
N 160 -320 340 -320 {lab=S}
N 340 -400 380 -400 {lab=VSS}
N 380 -400 380 -240 {lab=VSS}
N 160 -240 380 -240 {lab=VSS}
C {iopin.sym} 160 -480 0 1 {name=p1 lab=D}
C {iopin.sym} 160 -400 0 1 {name=p2 lab=G}
C {iopin.sym} 160 -320 0 1 {name=p3 lab=S}
C {iopin.sym} 160 -240 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -400 0 0 {name=M1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
