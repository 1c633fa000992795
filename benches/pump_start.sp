* pump_start: vpp_pump from VDD = 0, VDD ramped to its corner value in 1 us, EN following VDD

* the tile's word line without the driver's drain (eight pass-device gates and the poly wire), at ff_3v0,
* the largest of its six corners: doc/hand_analysis.rst (Word line and its driver chain), page of commit
* cf81185; the driver's own drain is in the extracted netlist
.param cwl=10.62f

* every source starts at 0 V but VREF, which only meets the comparator's gates, so the operating point
* at t = 0 holds every node of the pump at 0 V
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vref vref 0 1.275

* EN is tied to VDD, as the controller holds it high; no row is addressed
xdut vdd vss vref vdd vss vss vss vss wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vpp vpp_pump

* word lines
cwl0 wl0 vss {cwl}
cwl1 wl1 vss {cwl}
cwl2 wl2 vss {cwl}
cwl3 wl3 vss {cwl}
cwl4 wl4 vss {cwl}
cwl5 wl5 vss {cwl}
cwl6 wl6 vss {cwl}
cwl7 wl7 vss {cwl}

* forward bias of the p+ junctions in every output well of both doublers: the flying node's and VPP's
bfwd fwd vss v=max(max(max(v(xdut.x1.fa)-v(xdut.x1.wa), v(vpp)-v(xdut.x1.wa)),
+ max(v(xdut.x1.fb)-v(xdut.x1.wb), v(vpp)-v(xdut.x1.wb))),
+ max(max(v(xdut.x2.fa)-v(xdut.x2.wa), v(vpp)-v(xdut.x2.wa)), max(v(xdut.x2.fb)-v(xdut.x2.wb), v(vpp)-v(xdut.x2.wb))))

.tran 50p 7u 0 2n

* benches/pump_start.py gives the start-up time and the forward bias; quit keeps batch mode from running twice
.control
set wr_singlescale
set wr_vecnames
run
wrdata pump_start.txt v(vdd) v(vpp) v(fwd) v(xdut.pump_on)
quit
.endc

.end
