* reg_static: pump_reg alone, VPP driven down through the lower trip and up through the upper one by PUMP_ON

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.275
ven en 0 {vdd}

xdut vdd vss vpp vref en pump_on pump_reg

* VPP follows a 1 uF integrator that rises while PUMP_ON is high and falls while it is low: from 4.8 V at
* 5 mV/us to the first fall, then at 0.1 mV/us down through the lower trip and up through the upper one,
* slow enough that the comparator's delay adds about 0.15 mV to a trip. Three flags of 1 pF charge at 10 V/us
* and never discharge: SEEN once PUMP_ON has fallen, RISEN once it has risen after that, and DONE once it
* falls again, which stops VPP so that a comparator without hysteresis does not oscillate to the end.
* The rates in V/us are the integrator's current in A
.param fast=5e-3 slow=1e-4 edge=20
.func low() {(1 - tanh((v(pump_on) - vdd / 2) * edge)) / 2}
.func flag(x) {(1 + tanh((x - 0.5) * edge)) / 2}
bseen 0 seen i = 1e-5 * low()
briseen 0 risen i = 1e-5 * (1 - low()) * flag(v(seen))
bdone 0 done i = 1e-5 * low() * flag(v(risen))
cseen seen 0 1p
crisen risen 0 1p
cdone done 0 1p
bramp 0 ramp i = (1 - 2 * low()) * ({slow} + ({fast} - {slow}) * max(0, 1 - v(seen))) * max(0, 1 - v(done))
cramp ramp 0 1u
evpp vpp 0 ramp 0 1
.ic v(ramp)=4.8 v(seen)=0 v(risen)=0 v(done)=0

.tran 100n 1900u 0 500n

* benches/reg_static.py gives the trips from PUMP_ON's edges; quit keeps batch mode from running twice
.control
set wr_singlescale
set wr_vecnames
run
wrdata reg_static.txt v(vpp) v(pump_on)
quit
.endc

.end
