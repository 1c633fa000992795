* pump_idle: vpp_pump regulating with no word-line activity, over one whole regulation cycle

* EN is high throughout and no row is addressed. Until the first burst a source holds VPP through a
* switch, first at 5.1 V, above every corner's upper trip, and from tramp down at 100 mV/us until the
* comparator starts the pump. The switch opens on PUMP_ON's first rise and stays open. The ramp is faster
* than the pump's own droop, so the first burst starts a little under the lower trip; the cycle that
* benches/pump_idle.py reads runs from PUMP_ON's second rise to its third, both reached by the droop
* under the pump's own load.
.param vstart=5.1 tramp=100n
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.275
vzero zero 0 0
vforce force vss pwl(0 {vstart} {tramp} {vstart} {tramp+3u} {vstart-0.3})
.model sforce sw vt=0.5 vh=0 ron=1 roff=1e12
sforce vpp force hold vss sforce

* the bench's own latches, each a capacitor that a current charges to 1 V within about 1 ns: FIRST at
* PUMP_ON's first rise, ARMED1 at its fall after that, SECOND at its next rise, ARMED2 at the fall after
* that and THIRD at the third rise, which ends the run
blatch1 vss first i=((v(xdut.pump_on) > {vdd/2}) && (v(first) < 1)) ? 1m : 0
blatch2 vss armed1 i=((v(first) > 0.5) && (v(xdut.pump_on) < {vdd/2}) && (v(armed1) < 1)) ? 1m : 0
blatch3 vss second i=((v(armed1) > 0.5) && (v(xdut.pump_on) > {vdd/2}) && (v(second) < 1)) ? 1m : 0
blatch4 vss armed2 i=((v(second) > 0.5) && (v(xdut.pump_on) < {vdd/2}) && (v(armed2) < 1)) ? 1m : 0
blatch5 vss third i=((v(armed2) > 0.5) && (v(xdut.pump_on) > {vdd/2}) && (v(third) < 1)) ? 1m : 0
cfirst first vss 1p
carmed1 armed1 vss 1p
csecond second vss 1p
carmed2 armed2 vss 1p
cthird third vss 1p
rfirst first vss 1g
rarmed1 armed1 vss 1g
rsecond second vss 1g
rarmed2 armed2 vss 1g
rthird third vss 1g
bhold hold vss v=1 - v(first)

xdut vdd vss vref vdd zero zero zero zero wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vpp vpp_pump

* the word lines' loads, as in pump_load, though none rises
.param cwl=10.62f
cwl0 wl0 vss {cwl}
cwl1 wl1 vss {cwl}
cwl2 wl2 vss {cwl}
cwl3 wl3 vss {cwl}
cwl4 wl4 vss {cwl}
cwl5 wl5 vss {cwl}
cwl6 wl6 vss {cwl}
cwl7 wl7 vss {cwl}

* the run stops 1 ns after the third burst starts; 40 us bounds a pump that never starts or never stops,
* and benches/pump_idle.py then prints failing figures. At ss, 3.6 V and -40 C VPP droops slowly and 20 us
* held no whole cycle (doc/vpp_pump.rst, Crossings). Steps between bursts are at most 5 ns.
.tran 50p 40u 0 5n

* quit keeps batch mode from running twice
.control
set wr_singlescale
set wr_vecnames
stop when v(third) > 0.5
run
wrdata pump_idle.txt v(vpp) v(xdut.pump_on) v(xdut.clk1) v(xdut.clk2) i(vdd)
quit
.endc

.end
