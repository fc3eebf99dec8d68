function: power-up, each element selected in turn, then the output switch opened

.include circuits/rx_channel.spice

* supply ramps over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
* active mode
vpd pd 0 0
xdut ele0 ele1 bus sel oe pd iref vdd vss rx_channel

* elements: the selected one carries 35 mhz and the other 25 mhz, swapped just before sel rises
bele0 0 ele0 i = 100u*(time < 3.45u ? sin(2*pi*35e6*time) : sin(2*pi*25e6*time))
cele0 ele0 0 44p
cpar0 ele0 0 1p
bele1 0 ele1 i = 100u*(time < 3.45u ? sin(2*pi*25e6*time) : sin(2*pi*35e6*time))
cele1 ele1 0 44p
cpar1 ele1 0 1p

* bus load, through a sense source
vsense_load bus bus_load 0
cbus bus_load 0 3.2p
rbus bus_load 0 310k

* sel rises at 3.5 us, oe follows the supply and falls at 5.0 us
vsel sel_source 0 pwl(0 0 3.5u 0 3.502u {vdd})
rsel sel_source sel 1k
voe oe_source 0 pwl(0 0 1u {vdd} 5.0u {vdd} 5.002u 0)
roe oe_source oe 1k
iref 0 iref 50u
rref iref 0 1meg

* another channel on the bus once oe is low: 10 kohm stepped through four levels between the rails
* this is bench equipment, so an ideal switch connects it
vother drive 0 pwl(0 0 5.6u 0 5.62u {vdd/3} 6.2u {vdd/3} 6.22u {2*vdd/3} 6.8u {2*vdd/3} 6.82u {vdd})
rother drive other 10k
vsense_other other other_switch 0
sother other_switch bus connect 0 bench_switch
vconnect connect 0 pwl(0 0 5.05u 0 5.06u 1)
.model bench_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

.control
set num_threads=1
tran 0.1n 7.4u 0 0.1n

* current from the channel into the bus, averaged over 7 periods of 35 mhz once each level has settled
let channel_na = (i(vsense_load) - i(vsense_other))*1e9
meas tran leak0 avg channel_na from=5.4u to=5.6u
meas tran leak1 avg channel_na from=6.0u to=6.2u
meas tran leak2 avg channel_na from=6.6u to=6.8u
meas tran leak3 avg channel_na from=7.2u to=7.4u
let oe_leak_na = abs(leak0)
print oe_leak_na
let oe_leak_na = abs(leak1)
print oe_leak_na
let oe_leak_na = abs(leak2)
print oe_leak_na
let oe_leak_na = abs(leak3)
print oe_leak_na

linearize v(bus)
write function.raw v(bus)
.endc
.end
