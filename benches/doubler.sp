* doubler: pump_doubler pairs driven by pump_osc and pump_clk, held at 5.1 V and 5.4 V, and from VPP = VDD

.param cout=16p iload=4u trel=402n

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vpump pump_on 0 pwl(0 0 10n 0 10.2n {vdd})
.model sclamp sw vt=0.5 vh=0 ron=1 roff=1e12

* held at 5.1 V, then released at trel for the step per edge
xosca vdd vss en pump_on pa1 pa1b pa2 pa2b pump_osc
xclka vdd vss pa1 pa1b pa2 pa2b ca1 cab1 ca2 cab2 pump_clk
xa1 vdd vss vppa ca1 cab1 pump_doubler
xa2 vdd vss vppa ca2 cab2 pump_doubler
couta vppa vss {cout}
iloada vppa vss {iload}
vclampa clampa vss 5.1
vholda holda vss pwl(0 1 {trel-0.5n} 1 {trel} 0)
sclampa vppa clampa holda vss sclamp

* held at 5.4 V
xoscb vdd vss en pump_on pb1 pb1b pb2 pb2b pump_osc
xclkb vdd vss pb1 pb1b pb2 pb2b cb1 cbb1 cb2 cbb2 pump_clk
xb1 vdd vss vppb cb1 cbb1 pump_doubler
xb2 vdd vss vppb cb2 cbb2 pump_doubler
vclampb vppb vss 5.4

* start-up from VPP = VDD
xoscc vdd vss en pump_on pc1 pc1b pc2 pc2b pump_osc
xclkc vdd vss pc1 pc1b pc2 pc2b cc1 ccb1 cc2 ccb2 pump_clk
xc1 vdd vss vppc cc1 ccb1 pump_doubler
xc2 vdd vss vppc cc2 ccb2 pump_doubler
coutc vppc vss {cout}
iloadc vppc vss {iload}
.ic v(vppc)={vdd}

* forward bias of the p+ junctions in every output well: the flying node's and VPP's
bfwda fwda vss v=max(max(max(v(xa1.fa)-v(xa1.wa), v(vppa)-v(xa1.wa)), max(v(xa1.fb)-v(xa1.wb), v(vppa)-v(xa1.wb))),
+ max(max(v(xa2.fa)-v(xa2.wa), v(vppa)-v(xa2.wa)), max(v(xa2.fb)-v(xa2.wb), v(vppa)-v(xa2.wb))))
bfwdb fwdb vss v=max(max(max(v(xb1.fa)-v(xb1.wa), v(vppb)-v(xb1.wa)), max(v(xb1.fb)-v(xb1.wb), v(vppb)-v(xb1.wb))),
+ max(max(v(xb2.fa)-v(xb2.wa), v(vppb)-v(xb2.wa)), max(v(xb2.fb)-v(xb2.wb), v(vppb)-v(xb2.wb))))
bfwdc fwdc vss v=max(max(max(v(xc1.fa)-v(xc1.wa), v(vppc)-v(xc1.wa)), max(v(xc1.fb)-v(xc1.wb), v(vppc)-v(xc1.wb))),
+ max(max(v(xc2.fa)-v(xc2.wa), v(vppc)-v(xc2.wa)), max(v(xc2.fb)-v(xc2.wb), v(vppc)-v(xc2.wb))))

.tran 50p 500n 0 100p

* the first 100 ns hold the oscillator's start and the clamped pairs' settling from the operating point
.meas tran fwd_bias_51_v max v(fwda) from=100n to={trel}
.meas tran fwd_bias_54_v max v(fwdb) from=100n to=500n
.meas tran fwd_bias_start_v max v(fwdc) from=0 to=400n
.meas tran vpp_start_400ns_v find v(vppc) at=400n

* charge per edge into the 5.1 V clamp, four edges a period
.meas tran period_a_start when v(pa1)={vdd/2} rise=3
.meas tran period_a_end when v(pa1)={vdd/2} rise=7
.meas tran freq_mhz param='4/(period_a_end-period_a_start)/1e6'
.meas tran iclamp_a avg i(vclampa) from=200n to={trel-2n}
.meas tran charge_per_edge_pc param='(iclamp_a+iload)/(4*freq_mhz*1e6)*1e12'

* step per edge after the release, over one period that starts and ends at the same phase
.meas tran step_start_v find v(vppa) when v(pa1)={vdd/2} rise=1 td={trel}
.meas tran step_end_v find v(vppa) when v(pa1)={vdd/2} rise=2 td={trel}
.meas tran step_start when v(pa1)={vdd/2} rise=1 td={trel}
.meas tran step_end when v(pa1)={vdd/2} rise=2 td={trel}
.meas tran step_per_edge_mv param='1000*((step_end_v-step_start_v)/4 + iload*(step_end-step_start)/(4*cout))'

* the released pump's waveforms for benches/doubler.py, which gives the dip of VPP at the edges;
* quit keeps batch mode from running the analysis a second time
.control
set wr_singlescale
set wr_vecnames
run
wrdata doubler.txt v(vppa) v(ca1) v(cab1) v(ca2) v(cab2)
quit
.endc

.end
