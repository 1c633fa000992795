v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -730 420 -760 {lab=VDD}
N 420 -670 420 -600 {lab=FA}
N 420 -600 420 -530 {lab=FA}
N 260 -600 420 -600 {lab=FA}
N 420 -700 460 -700 {lab=VSS}
N 340 -700 380 -700 {lab=FB}
N 340 -500 380 -500 {lab=FB}
N 420 -500 460 -500 {lab=WA}
N 420 -470 420 -440 {lab=VPP}
N 260 -540 260 -510 {lab=CLK}
N 420 -330 420 -360 {lab=FA}
N 340 -300 380 -300 {lab=VPP}
N 420 -300 460 -300 {lab=WA}
N 460 -300 460 -240 {lab=WA}
N 420 -270 420 -240 {lab=WA}
N 420 -240 460 -240 {lab=WA}
N 460 -240 540 -240 {lab=WA}
N 540 -240 620 -240 {lab=WA}
N 620 -240 660 -240 {lab=WA}
N 540 -240 540 -210 {lab=WA}
N 620 -330 620 -360 {lab=VPP}
N 540 -300 580 -300 {lab=FA}
N 620 -270 620 -240 {lab=WA}
N 620 -300 660 -300 {lab=WA}
N 660 -300 660 -240 {lab=WA}
N 1180 -730 1180 -760 {lab=VDD}
N 1180 -670 1180 -600 {lab=FB}
N 1180 -600 1180 -530 {lab=FB}
N 1180 -600 1340 -600 {lab=FB}
N 1140 -700 1180 -700 {lab=VSS}
N 1220 -700 1260 -700 {lab=FA}
N 1220 -500 1260 -500 {lab=FA}
N 1140 -500 1180 -500 {lab=WB}
N 1180 -470 1180 -440 {lab=VPP}
N 1340 -540 1340 -510 {lab=CLKB}
N 1180 -330 1180 -360 {lab=FB}
N 1220 -300 1260 -300 {lab=VPP}
N 1140 -300 1180 -300 {lab=WB}
N 1140 -300 1140 -240 {lab=WB}
N 1180 -270 1180 -240 {lab=WB}
N 1140 -240 1180 -240 {lab=WB}
N 1060 -240 1140 -240 {lab=WB}
N 980 -240 1060 -240 {lab=WB}
N 940 -240 980 -240 {lab=WB}
N 1060 -240 1060 -210 {lab=WB}
N 980 -330 980 -360 {lab=VPP}
N 1020 -300 1060 -300 {lab=FB}
N 980 -270 980 -240 {lab=WB}
N 940 -300 980 -300 {lab=WB}
N 940 -300 940 -240 {lab=WB}
C {iopin.sym} 100 -800 0 0 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} 100 -760 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {iopin.sym} 100 -720 0 0 {name=p3 lab=VPP sim_pinnumber=3}
C {iopin.sym} 100 -680 0 0 {name=p4 lab=CLK sim_pinnumber=4}
C {iopin.sym} 100 -640 0 0 {name=p5 lab=CLKB sim_pinnumber=5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -700 2 1 {name=MN1
W=4
L=0.5
nf=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -500 0 0 {name=MP1
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -570 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -700 2 0 {name=MN2
W=4
L=0.5
nf=2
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -500 0 1 {name=MP2
W=6
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -570 0 1 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=MB1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=MB2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -300 0 1 {name=MB3
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 1 {name=MB4
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 -760 0 1 {name=p6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -700 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -700 0 0 {name=p8 sig_type=std_logic lab=FB}
C {lab_pin.sym} 340 -500 0 0 {name=p9 sig_type=std_logic lab=FB}
C {lab_pin.sym} 460 -500 0 1 {name=p10 sig_type=std_logic lab=WA}
C {lab_pin.sym} 420 -440 0 1 {name=p11 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 260 -510 0 0 {name=p12 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 260 -600 0 0 {name=p13 sig_type=std_logic lab=FA}
C {lab_pin.sym} 420 -360 0 1 {name=p14 sig_type=std_logic lab=FA}
C {lab_pin.sym} 340 -300 0 0 {name=p15 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 540 -210 0 1 {name=p16 sig_type=std_logic lab=WA}
C {lab_pin.sym} 620 -360 0 1 {name=p17 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 540 -300 0 0 {name=p18 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1180 -760 0 0 {name=p19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -700 0 0 {name=p20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -700 0 1 {name=p21 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1260 -500 0 1 {name=p22 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1140 -500 0 0 {name=p23 sig_type=std_logic lab=WB}
C {lab_pin.sym} 1180 -440 0 0 {name=p24 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1340 -510 0 1 {name=p25 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1340 -600 0 1 {name=p26 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1180 -360 0 0 {name=p27 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1260 -300 0 1 {name=p28 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1060 -210 0 0 {name=p29 sig_type=std_logic lab=WB}
C {lab_pin.sym} 980 -360 0 0 {name=p30 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1060 -300 0 1 {name=p31 sig_type=std_logic lab=FB}
