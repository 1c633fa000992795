* join: pump_join alone, driven by ideal phases, through a long burst, a stop, a short low pulse and a short stop

* P1 and P2 a quarter period apart at 33 MHz, about the oscillator's frequency at tt_3v0
.param period=30n edge=0.3n

vdd vdd 0 {vdd}
vss vss 0 0
vp1 p1 0 pulse(0 {vdd} 5n {edge} {edge} {period/2-edge} {period})
vp2 p2 0 pulse(0 {vdd} {5n+period/4} {edge} {edge} {period/2-edge} {period})

* PUMP_ON: low to 100 ns, so that the count starts clear; a burst to 400 ns; a stop of 200 ns; a burst from
* 600 ns with a low pulse of 15 ns at 700 ns, which must clear nothing; a stop of 200 ns from 1000 ns
vpump pump_on 0 pwl(0 0 100n 0 100.2n {vdd} 400n {vdd} 400.2n 0 600n 0 600.2n {vdd}
+ 700n {vdd} 700.2n 0 715n 0 715.2n {vdd} 1000n {vdd} 1000.2n 0)

xjoin vdd vss pump_on p1 p2 q2 q2b pump_join

* about the gates of pump_clk's first stage and the wiring on each output
cq2 q2 vss 10f
cq2b q2b vss 10f

.tran 20p 1200n

* benches/join.py gives the count, the clear's delay and the edges of Q2
.control
set wr_singlescale
set wr_vecnames
run
wrdata join.txt v(pump_on) v(p1) v(p2) v(q2) v(xjoin.both) v(xjoin.clr)
quit
.endc

.end
