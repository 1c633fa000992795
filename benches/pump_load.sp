* pump_load: vpp_pump from a regulated state, a word line toggled every 100 ns, supply noise from 1.5 us
* benches/command.py includes these lines after the corner's header and the extracted cells

* the tile's word line without the driver's drain (eight pass-device gates and the poly wire), at ff_3v0,
* the largest of its six corners, as in wl_drive: doc/hand_analysis.rst (Word line and its driver chain),
* page of commit cf81185; the driver's own drain is in the extracted netlist
.param cwl=10.62f

* from tnoise a square wave of 300 mV p-p at 20 MHz, centred on the corner's supply, rides on VDD
.param t0=50n tnoise=1.5u noise=0.3
vdd vdd vnoise {vdd}
vsquare vnoise vcentre pulse(0 {noise} {tnoise} 1n 1n 24n 50n)
vcentre vcentre 0 pwl(0 0 {tnoise} 0 {tnoise+1n} {-noise/2})
vss vss 0 0
vref vref 0 1.275

* the regulated state: until t0 a source holds VPP at 5.1 V and EN is low; at t0 the source lets go and EN
* rises, so the loop settles for 250 ns before the load window opens at 0.3 us
ven en 0 pwl(0 0 {t0} 0 {t0+0.2n} {vdd})
.model sforce sw vt=0.5 vh=0 ron=1 roff=1e12
vforce force vss 5.1
vhold hold vss pwl(0 1 {t0-0.5n} 1 {t0} 0)
sforce vpp force hold vss sforce

* the address steps through the rows, one every 100 ns from 100 ns; WLEN is high for 20 ns from 50 ns
* after each change, so a word line rises every 100 ns and falls 20 ns after it rose
va0 a0 0 pulse(0 {vdd} 100n 0.2n 0.2n 99.8n 200n)
va1 a1 0 pulse(0 {vdd} 200n 0.2n 0.2n 199.8n 400n)
va2 a2 0 pulse(0 {vdd} 400n 0.2n 0.2n 399.8n 800n)
vwlen wlen 0 pulse(0 {vdd} 50n 0.2n 0.2n 19.8n 100n)

xdut vdd vss vref en a0 a1 a2 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vpp vpp_pump

* the Verilog-A model of vpp_pump goes here, on a VPP node of its own with the same eight word-line loads
* and the same sources, once models/vpp_pump.va exists (unbuilt:view:model in signoff/pending)

* word lines
cwl0 wl0 vss {cwl}
cwl1 wl1 vss {cwl}
cwl2 wl2 vss {cwl}
cwl3 wl3 vss {cwl}
cwl4 wl4 vss {cwl}
cwl5 wl5 vss {cwl}
cwl6 wl6 vss {cwl}
cwl7 wl7 vss {cwl}

.tran 50p 3u 0 2n

* benches/pump_load.py reads the waveforms; quit keeps batch mode from running twice
.control
set wr_singlescale
set wr_vecnames
run
wrdata pump_load.txt v(vpp) v(xdut.xreg_tap) v(xdut.xreg_cmp) v(xdut.pump_on) v(xdut.clk1) v(xdut.clk2)
+ v(wlen) v(vdd) i(vdd)
quit
.endc
