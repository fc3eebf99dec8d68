noise: input-referred noise current of the channel over 17.5 to 52.5 mhz

.include circuits/rx_channel.spice

vdd vdd 0 {vdd}
vss vss 0 0
* active mode
vpd pd 0 0
xdut ele0 ele1 bus sel oe pd iref vdd vss rx_channel

* elements, ele0 selected
iele0 0 ele0 dc 0 ac 1
cele0 ele0 0 44p
cpar0 ele0 0 1p
cele1 ele1 0 44p
cpar1 ele1 0 1p

* bus load, noiseless: the next stage's own noise is not the channel's
cbus bus 0 3.2p
rbus bus 0 310k noisy=0

* static controls and reference
vsel sel_source 0 0
rsel sel_source sel 1k
voe oe_source 0 {vdd}
roe oe_source oe 1k
iref 0 iref 50u
rref iref 0 1meg

* test current across the selected series switch, idle during .noise
iprobe_switch xdut.tia_in ele0 dc 0 ac 0

.control
set num_threads=1
set sqrnoise
op

* densities in v^2/hz at the bus, one vector a device
noise v(bus) iele0 dec 20 1e6 1e9 1
setplot noise1
write noise.raw all

* transfer from a current across the switch to the bus; its first point gives ron
alter iele0 acmag=0
alter iprobe_switch acmag=1
ac dec 20 1e3 1e9
write switch.raw v(bus) v(ele0) v(xdut.tia_in)
.endc
.end
