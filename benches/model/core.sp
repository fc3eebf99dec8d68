model core: the tia core in place, open-loop two-port, noise and 35 mhz harmonics

vdd vdd 0 {vdd}
vss vss 0 0
* active mode
vpd pd 0 0
xtia in out vbp vbpc vbn pd vdd vss tia_core
xbias iref pd vbp vbpc vbb vbn vdd vss bias
xbuf out buf vbb vdd vss bus_buffer
xoe buf bus oe pd vdd vss out_switch

* the channel's wire capacitors and the follower's well junction on these nets are put in
* front of the deck by the model bench, from circuits/rx_channel.spice

* bus load, noiseless as in the noise bench
cbus bus 0 3.2p
rbus bus 0 310k noisy=0

* controls and reference
voe oe_source 0 {vdd}
roe oe_source oe 1k
iref 0 iref 50u
rref iref 0 1meg

* input held through 1 f, so rf still sets the dc level of the loop
vdrive drive 0 dc 0 ac 0 sin(0 1m 35e6)
chold drive in 1
iprobe 0 out dc 0 ac 0
ibus 0 bus dc 0 ac 0

.control
set num_threads=1
set sqrnoise
op
print v(in) v(out) v(buf) v(bus)

* forward: gain to out and bus, input current
alter vdrive acmag=1
ac dec 50 1e3 2e9
let gain = v(out)
let bus_gain = v(bus)
let input_current = -i(vdrive)
write core_forward.raw gain bus_gain input_current
let bus_gain_mag = mag(bus_gain)
meas ac bus_gain_35 find bus_gain_mag at=35e6
let amplitude = 0.5/bus_gain_35
set amplitude_volts = $&amplitude

* reverse: out driven, in held
alter vdrive acmag=0
alter iprobe acmag=1
ac dec 50 1e3 2e9
let out_voltage = v(out)
let input_current = -i(vdrive)
write core_reverse.raw out_voltage input_current

* bus driven, in held: output impedance of buffer and switch in place
alter iprobe acmag=0
alter ibus acmag=1
ac dec 50 1e3 2e9
let bus_voltage = v(bus)
write core_bus.raw bus_voltage

* densities at out and at the bus, one vector a device
alter ibus acmag=0
noise v(out) vdrive dec 20 1e6 1e9 1
setplot previous
write core_noise_out.raw all
noise v(bus) vdrive dec 20 1e6 1e9 1
setplot previous
write core_noise_bus.raw all

* 35 mhz drive for 1 vpp at the bus
alter @vdrive[sin] = [ 0 $amplitude_volts 35e6 ]
tran 0.1n 0.6u 0.2u 0.1n
linearize v(out) v(buf) v(bus)
write core_tran.raw v(out) v(buf) v(bus)
.endc
.end
