* pump_capacity: vpp_pump from a regulated state with a steady load current on VPP and no word line toggled

* iload is set by the run (signoff sim --at iload=...). Until t0 a source holds VPP at 5.1 V and EN is low;
* then the source lets go, EN rises and the load draws iload from VPP; benches/pump_capacity.py reads VPP
* from 1 us to the end
.param t0=50n
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.275
vzero zero 0 0
ven en 0 pwl(0 0 {t0} 0 {t0+0.2n} {vdd})
.model sforce sw vt=0.5 vh=0 ron=1 roff=1e12
vforce force vss 5.1
vhold hold vss pwl(0 1 {t0-0.5n} 1 {t0} 0)
sforce vpp force hold vss sforce
iload vpp vss pwl(0 0 {t0} 0 {t0+1n} {iload})

xdut vdd vss vref en zero zero zero zero wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vpp vpp_pump

.param cwl=10.62f
cwl0 wl0 vss {cwl}
cwl1 wl1 vss {cwl}
cwl2 wl2 vss {cwl}
cwl3 wl3 vss {cwl}
cwl4 wl4 vss {cwl}
cwl5 wl5 vss {cwl}
cwl6 wl6 vss {cwl}
cwl7 wl7 vss {cwl}

.tran 50p 2.5u 0 2n

.control
set wr_singlescale
set wr_vecnames
run
wrdata pump_capacity.txt v(vpp) v(xdut.pump_on)
quit
.endc

.end
