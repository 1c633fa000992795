* wl_drive: wl_drivers with each row pulsed in turn on VPP of 4.8 V, then one row on 5.1 V and one on 5.4 V

* the tile's word line without the driver's drain (eight pass-device gates and the poly wire), at ff_3v0,
* the largest of its six corners: doc/hand_analysis.rst (Word line and its driver chain), page of commit
* cf81185; the driver's own drain is in the extracted netlist
.param cwl=10.62f

vdd vdd 0 {vdd}
vss vss 0 0

* VPP steps 2 ns after the address changes, and settles for 13 ns before WLEN rises
vvpp vpp 0 pwl(0 4.8 322n 4.8 332n 5.1 382n 5.1 392n 5.4)

* row k is addressed at 40k ns for k up to 7, row 3 at 320 ns and row 0 at 380 ns; WLEN is high from
* 5 ns to 25 ns after each of the first eight address changes and from 25 ns to 45 ns after the last
* two, at the 50% points. The run ends 75 ns after the last pulse and its last 20 ns give the idle
* current, because the source current rings for about 25 ns after a word line falls (trapezoidal
* integration).
va0 a0 0 pwl(0 0 39.9n 0 40.1n {vdd} 79.9n {vdd} 80.1n 0 119.9n 0 120.1n {vdd} 159.9n {vdd} 160.1n 0
+ 199.9n 0 200.1n {vdd} 239.9n {vdd} 240.1n 0 279.9n 0 280.1n {vdd} 379.9n {vdd} 380.1n 0)
va1 a1 0 pwl(0 0 79.9n 0 80.1n {vdd} 159.9n {vdd} 160.1n 0 239.9n 0 240.1n {vdd} 379.9n {vdd} 380.1n 0)
va2 a2 0 pwl(0 0 159.9n 0 160.1n {vdd} 319.9n {vdd} 320.1n 0)
vwlen wlen 0 pwl(0 0 4.9n 0 5.1n {vdd} 24.9n {vdd} 25.1n 0 44.9n 0 45.1n {vdd} 64.9n {vdd} 65.1n 0
+ 84.9n 0 85.1n {vdd} 104.9n {vdd} 105.1n 0 124.9n 0 125.1n {vdd} 144.9n {vdd} 145.1n 0
+ 164.9n 0 165.1n {vdd} 184.9n {vdd} 185.1n 0 204.9n 0 205.1n {vdd} 224.9n {vdd} 225.1n 0
+ 244.9n 0 245.1n {vdd} 264.9n {vdd} 265.1n 0 284.9n 0 285.1n {vdd} 304.9n {vdd} 305.1n 0
+ 344.9n 0 345.1n {vdd} 364.9n {vdd} 365.1n 0 404.9n 0 405.1n {vdd} 424.9n {vdd} 425.1n 0)

xdrv vdd vss vpp a0 a1 a2 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl_drivers

* word lines
cwl0 wl0 vss {cwl}
cwl1 wl1 vss {cwl}
cwl2 wl2 vss {cwl}
cwl3 wl3 vss {cwl}
cwl4 wl4 vss {cwl}
cwl5 wl5 vss {cwl}
cwl6 wl6 vss {cwl}
cwl7 wl7 vss {cwl}

.tran 20p 500n

* benches/wl_drive.py reads every net that a gate oxide sees, so the list follows the device lists of
* wl_drivers and wl_driver; quit keeps batch mode from running twice
.control
set wr_singlescale
set wr_vecnames
run
wrdata wl_drive.txt v(vdd) v(vss) v(a0) v(a1) v(a2) v(wlen) i(vvpp)
+ v(vpp) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(xdrv.a0b) v(xdrv.a1b) v(xdrv.a2b) v(xdrv.wlenb)
+ v(xdrv.x0.nd) v(xdrv.x0.n1) v(xdrv.x0.n2) v(xdrv.x0.en) v(xdrv.x0.gx) v(xdrv.x0.enb) v(xdrv.x0.s) v(xdrv.x0.t) v(xdrv.x0.sx) v(xdrv.x0.tx) v(xdrv.x0.outb) v(xdrv.x0.out)
+ v(xdrv.x1.nd) v(xdrv.x1.n1) v(xdrv.x1.n2) v(xdrv.x1.en) v(xdrv.x1.gx) v(xdrv.x1.enb) v(xdrv.x1.s) v(xdrv.x1.t) v(xdrv.x1.sx) v(xdrv.x1.tx) v(xdrv.x1.outb) v(xdrv.x1.out)
+ v(xdrv.x2.nd) v(xdrv.x2.n1) v(xdrv.x2.n2) v(xdrv.x2.en) v(xdrv.x2.gx) v(xdrv.x2.enb) v(xdrv.x2.s) v(xdrv.x2.t) v(xdrv.x2.sx) v(xdrv.x2.tx) v(xdrv.x2.outb) v(xdrv.x2.out)
+ v(xdrv.x3.nd) v(xdrv.x3.n1) v(xdrv.x3.n2) v(xdrv.x3.en) v(xdrv.x3.gx) v(xdrv.x3.enb) v(xdrv.x3.s) v(xdrv.x3.t) v(xdrv.x3.sx) v(xdrv.x3.tx) v(xdrv.x3.outb) v(xdrv.x3.out)
+ v(xdrv.x4.nd) v(xdrv.x4.n1) v(xdrv.x4.n2) v(xdrv.x4.en) v(xdrv.x4.gx) v(xdrv.x4.enb) v(xdrv.x4.s) v(xdrv.x4.t) v(xdrv.x4.sx) v(xdrv.x4.tx) v(xdrv.x4.outb) v(xdrv.x4.out)
+ v(xdrv.x5.nd) v(xdrv.x5.n1) v(xdrv.x5.n2) v(xdrv.x5.en) v(xdrv.x5.gx) v(xdrv.x5.enb) v(xdrv.x5.s) v(xdrv.x5.t) v(xdrv.x5.sx) v(xdrv.x5.tx) v(xdrv.x5.outb) v(xdrv.x5.out)
+ v(xdrv.x6.nd) v(xdrv.x6.n1) v(xdrv.x6.n2) v(xdrv.x6.en) v(xdrv.x6.gx) v(xdrv.x6.enb) v(xdrv.x6.s) v(xdrv.x6.t) v(xdrv.x6.sx) v(xdrv.x6.tx) v(xdrv.x6.outb) v(xdrv.x6.out)
+ v(xdrv.x7.nd) v(xdrv.x7.n1) v(xdrv.x7.n2) v(xdrv.x7.en) v(xdrv.x7.gx) v(xdrv.x7.enb) v(xdrv.x7.s) v(xdrv.x7.t) v(xdrv.x7.sx) v(xdrv.x7.tx) v(xdrv.x7.outb) v(xdrv.x7.out)
quit
.endc

.end
