* reg_loop: pump_reg, pump_osc, pump_join and pump_clk with two pump_doubler on 16 pF; VPP regulated under a word-line load

.param cout=16p t1=14.5u tstop={t1+4.5u}

* the largest charge that a word-line pulse draws from VPP at 5.1 V, on the rise and on the fall, in the
* extracted wl_drive bench: doc/wl_driver.rst (Consequences for the pump), signoff sim signoff/posboost.toml
* wl_drive at commit 0825ff3. The hand analysis's 0.094 pC leaves out the layout's wiring and the current
* through both devices of a switching stage (R31 in doc/design_review.rst).
.param qrise=0.20p qfall=0.15p

* pump_join and the clocks (pump_osc and pump_clk) have supply sources of their own, so that their currents
* are printed apart. From t1 a square wave of noise p-p at 20 MHz, centred on the corner's supply, rides on
* every supply. signoff sets noise from each row's at, 0 in every row of signoff/posboost.toml, so the deck
* gives it no value of its own, which would override signoff's. The form with noise = 0.3 V was dropped
* from CI for time, and pump_load's noise window holds its bounds on the whole block; signoff sim
* signoff/posboost.toml reg_loop --at noise=0.3 runs it.
vdd vdd vnoise {vdd}
vjoin vddjoin vnoise {vdd}
vclk vddclk vnoise {vdd}
vsquare vnoise vcentre pulse(0 {noise} {t1} 1n 1n 24n 50n)
vcentre vcentre 0 pwl(0 0 {t1} 0 {t1+1n} {-noise/2})
vss vss 0 0
vref vref 0 1.275
.model sforce sw vt=0.5 vh=0 ron=1 roff=1e12

* until t1 the oscillator is off and a source ramps VPP at 27 mV/us up through the upper trip to 5.16 V and
* back down through the lower one to 4.98 V, which gives the tap's level at each trip; the ramp passes the
* trips of every corner by 60 mV or more and those of the crossings by 40 mV or more (doc/pump_reg.rst,
* Loop). At t1 the source lets go and EN rises. The fall
* is as slow as the rise because the comparator's delay on a fall of 0.32 V/us put the lower level 6 mV low
* at the tap.
ven en 0 pwl(0 0 {t1} 0 {t1+0.2n} {vdd})
vforce force vss pwl(0 4.98 0.5u 4.98 7.25u 5.16 14u 4.98)
vhold hold vss pwl(0 1 {t1-0.5n} 1 {t1} 0)
sforce vpp force hold vss sforce

* the bursts run for 4.5 us after t1: at commit 3faf2f1 PUMP_ON rose for the fifth time 1.36 to 2.17 us
* after t1 and for the seventh by 3.24 us, at every corner of both forms (doc/budget.rst, Regulator loop,
* shorter form); benches/reg_loop.py prints failing figures when fewer than four bursts are whole

* a word line toggled every 100 ns from t1 + 50 ns, its fall 20 ns after its rise, each charge drawn as a
* triangle 4 ns wide. ngspice takes a pulse width of 0 as the whole run, so the top is 1 ps wide.
irise vpp vss pulse(0 {qrise/2n} {t1+50n} 2n 2n 1p 100n)
ifall vpp vss pulse(0 {qfall/2n} {t1+70n} 2n 2n 1p 100n)

xreg vdd vss vpp vref en pump_on pump_reg
xosc vddclk vss en pump_on p1 p1b p2 p2b pump_osc
xjoin vddjoin vss pump_on p1 p2 q2 q2b pump_join
xclk vddclk vss p1 p1b q2 q2b clk1 clkb1 clk2 clkb2 pump_clk
x1 vdd vss vpp clk1 clkb1 pump_doubler
x2 vdd vss vpp clk2 clkb2 pump_doubler
cout vpp vss {cout}

.tran 50p {tstop} 0 2n

* benches/reg_loop.py gives the trips, each burst's figures and the currents; quit keeps batch mode from
* running twice
.control
set wr_singlescale
set wr_vecnames
run
wrdata reg_loop.txt v(vpp) v(xreg.tap) v(xreg.cmp) v(pump_on) v(clk1) v(clk2) i(vjoin) i(vclk)
quit
.endc

.end
