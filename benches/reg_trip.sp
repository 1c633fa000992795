* reg_trip: pump_reg alone, VPP ramped slowly up through the upper trip and down through the lower one

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.275
ven en 0 {vdd}

* 0.1 V/us outside 4.9 to 5.3 V and 5 mV/us inside it, where the trips lie; held at 5.6 V for 1 us. From
* 177 us a fast ramp of 4 mV/ns, VPP's slew while pumping at 3.6 V, gives the comparator's delay
vvpp vpp 0 pwl(0 4.6 3u 4.9 83u 5.3 86u 5.6 87u 5.6 90u 5.3 170u 4.9 173u 4.6 175u 4.8 177u 4.8 177.125u 5.3 177.4u 5.3)

xdut vdd vss vpp vref en pump_on pump_reg

.tran 10n 177.4u 0 10n

* divider current at 5.4 V on the way up; comparator current from VDD with PUMP_ON high (VPP low) and low
.meas tran idiv_ua find par('-1e6*i(vvpp)') when v(vpp)=5.4 rise=1
.meas tran icmp_on_ua avg par('-1e6*i(vdd)') from=0.5u to=2.5u
.meas tran icmp_off_ua avg par('-1e6*i(vdd)') from=86.2u to=87u
.meas tran icmp_ua param='max(icmp_on_ua, icmp_off_ua)'

* benches/reg_trip.py gives the trips from PUMP_ON's edges; quit keeps batch mode from running twice
.control
set wr_singlescale
set wr_vecnames
run
wrdata reg_trip.txt v(vpp) v(pump_on) v(vdd) v(xdut.tap) v(xdut.cmp) v(xdut.xa)
quit
.endc

.end
