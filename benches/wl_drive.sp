* wl_drive: three wl_drivers on VPP held at 4.8 V, 5.1 V and 5.4 V, each row pulsed in turn

* the tile's word line without the driver's drain (eight pass-device gates and the poly wire), at ff_3v0,
* the largest of its six corners: doc/hand_analysis.rst (Word line and its driver chain), page of commit
* cf81185; the driver's own drain is in the extracted netlist
.param cwl=10.62f

vdd vdd 0 {vdd}
vss vss 0 0
vlo vpp_lo 0 4.8
vmid vpp_mid 0 5.1
vhi vpp_hi 0 5.4

* row k is addressed at 40k ns, and WLEN is high from 5 ns to 25 ns after that, at the 50% points;
* the last field of WLEN's pulse stops it after eight pulses.
* The run ends 75 ns after the last pulse and its last 20 ns give the idle current, because the source
* currents ring for about 25 ns after a word line falls (trapezoidal integration).
va0 a0 0 pwl(0 0 39.9n 0 40.1n {vdd} 79.9n {vdd} 80.1n 0 119.9n 0 120.1n {vdd} 159.9n {vdd} 160.1n 0
+ 199.9n 0 200.1n {vdd} 239.9n {vdd} 240.1n 0 279.9n 0 280.1n {vdd})
va1 a1 0 pwl(0 0 79.9n 0 80.1n {vdd} 159.9n {vdd} 160.1n 0 239.9n 0 240.1n {vdd})
va2 a2 0 pwl(0 0 159.9n 0 160.1n {vdd})
vwlen wlen 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 19.8n 40n 8)

xlo vdd vss vpp_lo a0 a1 a2 wlen wl0_lo wl1_lo wl2_lo wl3_lo wl4_lo wl5_lo wl6_lo wl7_lo wl_drivers
xmid vdd vss vpp_mid a0 a1 a2 wlen wl0_mid wl1_mid wl2_mid wl3_mid wl4_mid wl5_mid wl6_mid wl7_mid wl_drivers
xhi vdd vss vpp_hi a0 a1 a2 wlen wl0_hi wl1_hi wl2_hi wl3_hi wl4_hi wl5_hi wl6_hi wl7_hi wl_drivers

* word lines
cwl0_lo wl0_lo vss {cwl}
cwl1_lo wl1_lo vss {cwl}
cwl2_lo wl2_lo vss {cwl}
cwl3_lo wl3_lo vss {cwl}
cwl4_lo wl4_lo vss {cwl}
cwl5_lo wl5_lo vss {cwl}
cwl6_lo wl6_lo vss {cwl}
cwl7_lo wl7_lo vss {cwl}
cwl0_mid wl0_mid vss {cwl}
cwl1_mid wl1_mid vss {cwl}
cwl2_mid wl2_mid vss {cwl}
cwl3_mid wl3_mid vss {cwl}
cwl4_mid wl4_mid vss {cwl}
cwl5_mid wl5_mid vss {cwl}
cwl6_mid wl6_mid vss {cwl}
cwl7_mid wl7_mid vss {cwl}
cwl0_hi wl0_hi vss {cwl}
cwl1_hi wl1_hi vss {cwl}
cwl2_hi wl2_hi vss {cwl}
cwl3_hi wl3_hi vss {cwl}
cwl4_hi wl4_hi vss {cwl}
cwl5_hi wl5_hi vss {cwl}
cwl6_hi wl6_hi vss {cwl}
cwl7_hi wl7_hi vss {cwl}

.tran 20p 380n

* benches/wl_drive.py reads every net that a gate oxide sees, so the list follows the device lists of
* wl_drivers and wl_driver; quit keeps batch mode from running twice
.control
set wr_singlescale
set wr_vecnames
run
wrdata wl_drive.txt v(vdd) v(vss) v(a0) v(a1) v(a2) v(wlen) i(vlo) i(vmid) i(vhi)
+ v(vpp_lo) v(wl0_lo) v(wl1_lo) v(wl2_lo) v(wl3_lo) v(wl4_lo) v(wl5_lo) v(wl6_lo) v(wl7_lo)
+ v(xlo.a0b) v(xlo.a1b) v(xlo.a2b) v(xlo.wlenb)
+ v(xlo.x0.nd) v(xlo.x0.n1) v(xlo.x0.n2) v(xlo.x0.en) v(xlo.x0.gx) v(xlo.x0.enb) v(xlo.x0.s) v(xlo.x0.t) v(xlo.x0.sx) v(xlo.x0.tx) v(xlo.x0.outb) v(xlo.x0.out)
+ v(xlo.x1.nd) v(xlo.x1.n1) v(xlo.x1.n2) v(xlo.x1.en) v(xlo.x1.gx) v(xlo.x1.enb) v(xlo.x1.s) v(xlo.x1.t) v(xlo.x1.sx) v(xlo.x1.tx) v(xlo.x1.outb) v(xlo.x1.out)
+ v(xlo.x2.nd) v(xlo.x2.n1) v(xlo.x2.n2) v(xlo.x2.en) v(xlo.x2.gx) v(xlo.x2.enb) v(xlo.x2.s) v(xlo.x2.t) v(xlo.x2.sx) v(xlo.x2.tx) v(xlo.x2.outb) v(xlo.x2.out)
+ v(xlo.x3.nd) v(xlo.x3.n1) v(xlo.x3.n2) v(xlo.x3.en) v(xlo.x3.gx) v(xlo.x3.enb) v(xlo.x3.s) v(xlo.x3.t) v(xlo.x3.sx) v(xlo.x3.tx) v(xlo.x3.outb) v(xlo.x3.out)
+ v(xlo.x4.nd) v(xlo.x4.n1) v(xlo.x4.n2) v(xlo.x4.en) v(xlo.x4.gx) v(xlo.x4.enb) v(xlo.x4.s) v(xlo.x4.t) v(xlo.x4.sx) v(xlo.x4.tx) v(xlo.x4.outb) v(xlo.x4.out)
+ v(xlo.x5.nd) v(xlo.x5.n1) v(xlo.x5.n2) v(xlo.x5.en) v(xlo.x5.gx) v(xlo.x5.enb) v(xlo.x5.s) v(xlo.x5.t) v(xlo.x5.sx) v(xlo.x5.tx) v(xlo.x5.outb) v(xlo.x5.out)
+ v(xlo.x6.nd) v(xlo.x6.n1) v(xlo.x6.n2) v(xlo.x6.en) v(xlo.x6.gx) v(xlo.x6.enb) v(xlo.x6.s) v(xlo.x6.t) v(xlo.x6.sx) v(xlo.x6.tx) v(xlo.x6.outb) v(xlo.x6.out)
+ v(xlo.x7.nd) v(xlo.x7.n1) v(xlo.x7.n2) v(xlo.x7.en) v(xlo.x7.gx) v(xlo.x7.enb) v(xlo.x7.s) v(xlo.x7.t) v(xlo.x7.sx) v(xlo.x7.tx) v(xlo.x7.outb) v(xlo.x7.out)
+ v(vpp_mid) v(wl0_mid) v(wl1_mid) v(wl2_mid) v(wl3_mid) v(wl4_mid) v(wl5_mid) v(wl6_mid) v(wl7_mid)
+ v(xmid.a0b) v(xmid.a1b) v(xmid.a2b) v(xmid.wlenb)
+ v(xmid.x0.nd) v(xmid.x0.n1) v(xmid.x0.n2) v(xmid.x0.en) v(xmid.x0.gx) v(xmid.x0.enb) v(xmid.x0.s) v(xmid.x0.t) v(xmid.x0.sx) v(xmid.x0.tx) v(xmid.x0.outb) v(xmid.x0.out)
+ v(xmid.x1.nd) v(xmid.x1.n1) v(xmid.x1.n2) v(xmid.x1.en) v(xmid.x1.gx) v(xmid.x1.enb) v(xmid.x1.s) v(xmid.x1.t) v(xmid.x1.sx) v(xmid.x1.tx) v(xmid.x1.outb) v(xmid.x1.out)
+ v(xmid.x2.nd) v(xmid.x2.n1) v(xmid.x2.n2) v(xmid.x2.en) v(xmid.x2.gx) v(xmid.x2.enb) v(xmid.x2.s) v(xmid.x2.t) v(xmid.x2.sx) v(xmid.x2.tx) v(xmid.x2.outb) v(xmid.x2.out)
+ v(xmid.x3.nd) v(xmid.x3.n1) v(xmid.x3.n2) v(xmid.x3.en) v(xmid.x3.gx) v(xmid.x3.enb) v(xmid.x3.s) v(xmid.x3.t) v(xmid.x3.sx) v(xmid.x3.tx) v(xmid.x3.outb) v(xmid.x3.out)
+ v(xmid.x4.nd) v(xmid.x4.n1) v(xmid.x4.n2) v(xmid.x4.en) v(xmid.x4.gx) v(xmid.x4.enb) v(xmid.x4.s) v(xmid.x4.t) v(xmid.x4.sx) v(xmid.x4.tx) v(xmid.x4.outb) v(xmid.x4.out)
+ v(xmid.x5.nd) v(xmid.x5.n1) v(xmid.x5.n2) v(xmid.x5.en) v(xmid.x5.gx) v(xmid.x5.enb) v(xmid.x5.s) v(xmid.x5.t) v(xmid.x5.sx) v(xmid.x5.tx) v(xmid.x5.outb) v(xmid.x5.out)
+ v(xmid.x6.nd) v(xmid.x6.n1) v(xmid.x6.n2) v(xmid.x6.en) v(xmid.x6.gx) v(xmid.x6.enb) v(xmid.x6.s) v(xmid.x6.t) v(xmid.x6.sx) v(xmid.x6.tx) v(xmid.x6.outb) v(xmid.x6.out)
+ v(xmid.x7.nd) v(xmid.x7.n1) v(xmid.x7.n2) v(xmid.x7.en) v(xmid.x7.gx) v(xmid.x7.enb) v(xmid.x7.s) v(xmid.x7.t) v(xmid.x7.sx) v(xmid.x7.tx) v(xmid.x7.outb) v(xmid.x7.out)
+ v(vpp_hi) v(wl0_hi) v(wl1_hi) v(wl2_hi) v(wl3_hi) v(wl4_hi) v(wl5_hi) v(wl6_hi) v(wl7_hi)
+ v(xhi.a0b) v(xhi.a1b) v(xhi.a2b) v(xhi.wlenb)
+ v(xhi.x0.nd) v(xhi.x0.n1) v(xhi.x0.n2) v(xhi.x0.en) v(xhi.x0.gx) v(xhi.x0.enb) v(xhi.x0.s) v(xhi.x0.t) v(xhi.x0.sx) v(xhi.x0.tx) v(xhi.x0.outb) v(xhi.x0.out)
+ v(xhi.x1.nd) v(xhi.x1.n1) v(xhi.x1.n2) v(xhi.x1.en) v(xhi.x1.gx) v(xhi.x1.enb) v(xhi.x1.s) v(xhi.x1.t) v(xhi.x1.sx) v(xhi.x1.tx) v(xhi.x1.outb) v(xhi.x1.out)
+ v(xhi.x2.nd) v(xhi.x2.n1) v(xhi.x2.n2) v(xhi.x2.en) v(xhi.x2.gx) v(xhi.x2.enb) v(xhi.x2.s) v(xhi.x2.t) v(xhi.x2.sx) v(xhi.x2.tx) v(xhi.x2.outb) v(xhi.x2.out)
+ v(xhi.x3.nd) v(xhi.x3.n1) v(xhi.x3.n2) v(xhi.x3.en) v(xhi.x3.gx) v(xhi.x3.enb) v(xhi.x3.s) v(xhi.x3.t) v(xhi.x3.sx) v(xhi.x3.tx) v(xhi.x3.outb) v(xhi.x3.out)
+ v(xhi.x4.nd) v(xhi.x4.n1) v(xhi.x4.n2) v(xhi.x4.en) v(xhi.x4.gx) v(xhi.x4.enb) v(xhi.x4.s) v(xhi.x4.t) v(xhi.x4.sx) v(xhi.x4.tx) v(xhi.x4.outb) v(xhi.x4.out)
+ v(xhi.x5.nd) v(xhi.x5.n1) v(xhi.x5.n2) v(xhi.x5.en) v(xhi.x5.gx) v(xhi.x5.enb) v(xhi.x5.s) v(xhi.x5.t) v(xhi.x5.sx) v(xhi.x5.tx) v(xhi.x5.outb) v(xhi.x5.out)
+ v(xhi.x6.nd) v(xhi.x6.n1) v(xhi.x6.n2) v(xhi.x6.en) v(xhi.x6.gx) v(xhi.x6.enb) v(xhi.x6.s) v(xhi.x6.t) v(xhi.x6.sx) v(xhi.x6.tx) v(xhi.x6.outb) v(xhi.x6.out)
+ v(xhi.x7.nd) v(xhi.x7.n1) v(xhi.x7.n2) v(xhi.x7.en) v(xhi.x7.gx) v(xhi.x7.enb) v(xhi.x7.s) v(xhi.x7.t) v(xhi.x7.sx) v(xhi.x7.tx) v(xhi.x7.outb) v(xhi.x7.out)
quit
.endc

.end
