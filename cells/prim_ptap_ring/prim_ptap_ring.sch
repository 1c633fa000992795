v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 160 -400 0 1 {name=p1 lab=VSS}
