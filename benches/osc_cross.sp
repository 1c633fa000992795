* osc_cross: the plate crossings of pump_clk in steady running, for mismatch samples

.param vclamp=5.1

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vpump pump_on 0 pwl(0n 0 10n 0 10.2n {vdd})

xosc vddc vss en pump_on p1 p1b p2 p2b pump_osc
xclk vddc vss p1 p1b p2 p2b clk1 clkb1 clk2 clkb2 pump_clk
x1 vdd vss vpp clk1 clkb1 pump_doubler
x2 vdd vss vpp clk2 clkb2 pump_doubler
vclamp vpp vss {vclamp}

.tran 20p 190n

* benches/osc_cross.py gives the lowest higher plate; quit keeps batch mode from running twice
.control
set wr_singlescale
set wr_vecnames
run
wrdata osc_cross.txt v(clk1) v(clkb1) v(clk2) v(clkb2)
quit
.endc

.end
