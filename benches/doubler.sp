* pump_doubler: two interleaved doublers, free-running from VDD and released from a 5.1 V clamp

.param per=25n tedge=0.5n
.param cout=16p iload=4u
.param cfly=0.2p vclamp=5.1
.param trel=602n tstart=606n

* supplies and clocks
vdd vdd 0 {vdd}
vss vss 0 0
vclk1 clk1 0 pulse(0 {vdd} 0 {tedge} {tedge} {per/2-tedge} {per})
vclkb1 clkb1 0 pulse({vdd} 0 0 {tedge} {tedge} {per/2-tedge} {per})
vclk2 clk2 0 pulse(0 {vdd} {per/4} {tedge} {tedge} {per/2-tedge} {per})
vclkb2 clkb2 0 pulse({vdd} 0 {per/4} {tedge} {tedge} {per/2-tedge} {per})

* free-running pair
x1 vdd vss vpp clk1 clkb1 pump_doubler
x2 vdd vss vpp clk2 clkb2 pump_doubler
cout vpp vss {cout}
iload vpp vss {iload}
.ic v(vpp)={vdd}

* clamped pair
xc1 vdd vss vppc clk1 clkb1 pump_doubler
xc2 vdd vss vppc clk2 clkb2 pump_doubler
coutc vppc vss {cout}
iloadc vppc vss {iload}
vclamp clamp vss {vclamp}
vhold hold vss pwl(0 1 {trel-0.5n} 1 {trel} 0)
sclamp vppc clamp hold vss sclamp
.model sclamp sw vt=0.5 vh=0 ron=1 roff=1e12

* well forward bias
bfwdc fwdc vss v=max(max(v(vppc)-v(xc1.wa), v(xc1.fa)-v(xc1.wa)), max(v(vppc)-v(xc1.wb), v(xc1.fb)-v(xc1.wb)))
bfwds fwds vss v=max(max(v(vpp)-v(x1.wa), v(x1.fa)-v(x1.wa)), max(v(vpp)-v(x1.wb), v(x1.fb)-v(x1.wb)))

.tran 0.1n 1u 0 0.5n

.meas tran vpp_1us_v find v(vpp) at=1u

* the window holds the first four edges after release, and the load's droop over it is added back
.meas tran vppc_release_v find v(vppc) at={tstart}
.meas tran vppc_period_v find v(vppc) at={tstart+per}
.meas tran step_per_edge_mv param='1000*((vppc_period_v-vppc_release_v)/4 + iload*per/(4*cout))'
.meas tran hand_step_mv param='1000*cfly*(2*vdd-vclamp)/(cfly+cout)'

* the clamped pair starts from an operating point that is not its cycle, so its first 100 ns are left out
.meas tran fwd_bias_v max v(fwdc) from=100n to={tstart+per}
.meas tran fwd_bias_start_v max v(fwds) from=0 to=1u

.end
