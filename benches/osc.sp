* osc: pump_osc and pump_clk driving two pump_doubler loads held at 5.1 V

.param vclamp=5.1

* the clock cells have their own supply source, so that its current is theirs alone
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* run for 200 ns, rest, then eight stops that fall 1.25 ns later in the cycle each time
vpump pump_on 0 pwl(0n 0 10n 0 10.2n {vdd} 210n {vdd} 210.2n 0
+ 260n 0 260.2n {vdd} 300n {vdd} 300.2n 0 340n 0 340.2n {vdd} 381.25n {vdd} 381.45n 0
+ 421.25n 0 421.45n {vdd} 463.75n {vdd} 463.95n 0 503.75n 0 503.95n {vdd} 547.5n {vdd} 547.7n 0
+ 587.5n 0 587.7n {vdd} 632.5n {vdd} 632.7n 0 672.5n 0 672.7n {vdd} 718.75n {vdd} 718.95n 0
+ 758.75n 0 758.95n {vdd} 806.25n {vdd} 806.45n 0 846.25n 0 846.45n {vdd} 895n {vdd} 895.2n 0)

xosc vddc vss en pump_on p1 p1b p2 p2b pump_osc
xclk vddc vss p1 p1b p2 p2b clk1 clkb1 clk2 clkb2 pump_clk
x1 vdd vss vpp clk1 clkb1 pump_doubler
x2 vdd vss vpp clk2 clkb2 pump_doubler
vclamp vpp vss {vclamp}

.tran 20p 935n

* frequency over the first run; benches/osc.py gives the phases
.meas tran p1_rise_a when v(p1)={vdd/2} rise=2
.meas tran p1_rise_b when v(p1)={vdd/2} rise=6
.meas tran freq_mhz param='4/(p1_rise_b-p1_rise_a)/1e6'

* one ring stage with its own load
.meas tran stage_a when v(xosc.r1)={vdd/2} fall=10
.meas tran stage_b when v(xosc.r2)={vdd/2} rise=10
.meas tran stage_ns param='(stage_b-stage_a)*1e9'

* supply of the clock cells, running and stopped
bidd idd_ua 0 v='-1e6*i(vddc)'
.meas tran idd_run_ua avg v(idd_ua) from=50n to=210n
.meas tran idd_stop_ua avg v(idd_ua) from=230n to=260n

* the waveforms for benches/osc.py; quit keeps batch mode from running the analysis a second time
.control
set wr_singlescale
set wr_vecnames
run
wrdata osc.txt v(pump_on) v(clk1) v(clkb1) v(clk2) v(clkb2) v(p1) v(p1b) v(p2) v(p2b)
quit
.endc

.end
