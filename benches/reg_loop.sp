* reg_loop: pump_reg, pump_osc and pump_clk with two pump_doubler on 16 pF; VPP rises through the upper trip

.param cout=16p t1=7.5u

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.275
.model sforce sw vt=0.5 vh=0 ron=1 roff=1e12

* until t1 the oscillator is off and a source ramps VPP slowly up through the upper trip, which gives the
* tap's level at the trip, and back to 5.04 V, under the lower trip; at t1 the source lets go and EN rises
ven en 0 pwl(0 0 {t1} 0 {t1+0.2n} {vdd})
vforce force vss pwl(0 5.04 0.5u 5.04 6.5u 5.2 7u 5.04)
vhold hold vss pwl(0 1 {t1-0.5n} 1 {t1} 0)
sforce vpp force hold vss sforce

xreg vdd vss vpp vref en pump_on pump_reg
xosc vdd vss en pump_on p1 p1b p2 p2b pump_osc
xclk vdd vss p1 p1b p2 p2b clk1 clkb1 clk2 clkb2 pump_clk
x1 vdd vss vpp clk1 clkb1 pump_doubler
x2 vdd vss vpp clk2 clkb2 pump_doubler
cout vpp vss {cout}

.tran 50p 7.9u 0 2n

* benches/reg_loop.py gives the trip, the delay and the edges; quit keeps batch mode from running twice
.control
set wr_singlescale
set wr_vecnames
run
wrdata reg_loop.txt v(vpp) v(xreg.tap) v(xreg.cmp) v(pump_on) v(clk1) v(clk2)
quit
.endc

.end
