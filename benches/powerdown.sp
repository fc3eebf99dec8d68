powerdown: the running channel powered down with another driver on the bus, then woken

.include circuits/rx_channel.spice

vdd vdd 0 {vdd}
vss vss 0 0
xdut ele0 ele1 bus sel oe pd iref vdd vss rx_channel

* elements, ele0 selected and carrying 35 mhz throughout
bele0 0 ele0 i = 100u*sin(2*pi*35e6*time)
cele0 ele0 0 44p
cpar0 ele0 0 1p
cele1 ele1 0 44p
cpar1 ele1 0 1p

* bus load, through a sense source
vsense_load bus bus_load 0
cbus bus_load 0 3.2p
rbus bus_load 0 310k

* pd high from 1.0 to 5.6 us, sel low and oe high throughout
vpd pd_source 0 pwl(0 0 1.0u 0 1.002u {vdd} 5.6u {vdd} 5.602u 0)
rpd pd_source pd 1k
vsel sel_source 0 0
rsel sel_source sel 1k
voe oe_source 0 {vdd}
roe oe_source oe 1k

* reference from a pmos mirror on the same supply, as on the chip, so an open pin rises to
* the mirror's compliance; the mirror's own branch is the chip's, on a source of its own
vchip chip 0 {vdd}
ichip mirror 0 50u
xmirror mirror mirror chip chip sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2
xout pin mirror chip chip sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2
vsense_ref pin iref 0

* another channel on the bus while pd is high: 10 kohm stepped through four levels
* between the rails; bench equipment, so an ideal switch connects it
vother drive 0 pwl(0 0 2.5u 0 2.52u {vdd/3} 3.5u {vdd/3} 3.52u {2*vdd/3} 4.5u {2*vdd/3} 4.52u {vdd})
rother drive other 10k
vsense_other other other_switch 0
sother other_switch bus connect 0 bench_switch
vconnect connect 0 pwl(0 0 1.5u 0 1.51u 1 5.5u 1 5.51u 0)
.model bench_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

.control
set num_threads=1
tran 0.1n 13.6u 0 0.1n

* supply and reference current in power-down, once the filters have discharged,
* in the last 0.2 us of each bus level
let drawn_ua = (-i(vdd) + i(vsense_ref))*1e6
meas tran drawn0 avg drawn_ua from=2.3u to=2.5u
meas tran drawn1 avg drawn_ua from=3.3u to=3.5u
meas tran drawn2 avg drawn_ua from=4.3u to=4.5u
meas tran drawn3 avg drawn_ua from=5.3u to=5.5u
let pd_current_ua = abs(drawn0)
print pd_current_ua
let pd_current_ua = abs(drawn1)
print pd_current_ua
let pd_current_ua = abs(drawn2)
print pd_current_ua
let pd_current_ua = abs(drawn3)
print pd_current_ua

* current from the channel into the bus at each level
let channel_na = (i(vsense_load) - i(vsense_other))*1e9
meas tran bus0 avg channel_na from=2.3u to=2.5u
meas tran bus1 avg channel_na from=3.3u to=3.5u
meas tran bus2 avg channel_na from=4.3u to=4.5u
meas tran bus3 avg channel_na from=5.3u to=5.5u
let pd_bus_na = abs(bus0)
print pd_bus_na
let pd_bus_na = abs(bus1)
print pd_bus_na
let pd_bus_na = abs(bus2)
print pd_bus_na
let pd_bus_na = abs(bus3)
print pd_bus_na

* active supply current before and after, for the wake-up plot
meas tran active_before avg drawn_ua from=0.6u to=1.0u
meas tran active_after avg drawn_ua from=13.2u to=13.6u

let supply_ma = -i(vdd)*1e3
linearize v(bus) supply_ma v(pd)
write powerdown.raw v(bus) supply_ma v(pd)
.endc
.end
