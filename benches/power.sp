power: supply power of the idle channel after a supply ramp

.include circuits/rx_channel.spice

* supply ramps over 1 us, as from the chip's regulator
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
* active mode
vpd pd 0 0
xdut ele0 ele1 bus sel oe pd iref vdd vss rx_channel

* elements, quiet
cele0 ele0 0 44p
cpar0 ele0 0 1p
cele1 ele1 0 44p
cpar1 ele1 0 1p

* bus load
cbus bus 0 3.2p
rbus bus 0 310k

* controls follow the supply, reference current from the chip
vsel sel_source 0 0
rsel sel_source sel 1k
voe oe_source 0 pwl(0 0 1u {vdd})
roe oe_source oe 1k
iref 0 iref 50u
rref iref 0 1meg

.control
set num_threads=1
tran 1n 6u 0 5n
let supply_power = -v(vdd)*i(vdd)
meas tran idle_w avg supply_power from=5u to=6u
meas tran idle_a avg i(vdd) from=5u to=6u
let power_mw = idle_w*1000
let idle_ma = -idle_a*1000
print power_mw idle_ma
.endc
.end
