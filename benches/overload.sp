overload: recovery of the bus from a 35 mhz burst at ten times full scale

.include circuits/rx_channel.spice

vdd vdd 0 {vdd}
vss vss 0 0
* active mode
vpd pd 0 0
xdut ele0 ele1 bus sel oe pd iref vdd vss rx_channel

* element current, five periods at 35 mhz from 1.2 us, scaled below from the transimpedance
* the second sine cancels the first after the fifth period, so the current starts and stops
* at zero crossings. keep both delays as parameters, because alter rounds them to six digits
* and the two sines then leave a 35 mhz residue of a few millivolts at the bus.
.param burst_start = 1.2u
.param burst_stop = {burst_start + 5/35e6}
vstart burst burst_mid dc 0 sin(0 1 35e6 {burst_start}) ac 1
vstop 0 burst_mid dc 0 sin(0 1 35e6 {burst_stop})
gele0 0 ele0 burst 0 1
cele0 ele0 0 44p
cpar0 ele0 0 1p
cele1 ele1 0 44p
cpar1 ele1 0 1p

* bus load
cbus bus 0 3.2p
rbus bus 0 310k

* static controls and reference
vsel sel_source 0 0
rsel sel_source sel 1k
voe oe_source 0 {vdd}
roe oe_source oe 1k
iref 0 iref 50u
rref iref 0 1meg

.control
set num_threads=1
op

* full scale gives 1 vpp at the bus by the small-signal transimpedance at 35 mhz
ac lin 1 35e6 35e6
let full_scale_ua = 0.5/mag(v(bus))*1e6
print full_scale_ua
let burst_gain = 10*full_scale_ua*1e-6
set burst_gain = $&burst_gain
alter gele0 gain = $burst_gain

* the record starts 0.2 us before the burst, for the resting level, and runs 1.66 us past its
* end, because the bias lines bring the bus back to within 1 mv only after about 0.4 us at ff
tran 0.1n 3u 1.0u 0.1n
linearize v(xdut.tia_in) v(bus)
write overload.raw v(xdut.tia_in) v(bus)
.endc
.end
