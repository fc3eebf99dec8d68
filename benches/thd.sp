thd: distortion of the channel at 35 mhz and 1 vpp on the bus

.include circuits/rx_channel.spice

vdd vdd 0 {vdd}
vss vss 0 0
* active mode
vpd pd 0 0
xdut ele0 ele1 bus sel oe pd iref vdd vss rx_channel

* elements, ele0 driven; the amplitude is set below for 1 vpp on the bus
iele0 0 ele0 dc 0 sin(0 400u 35e6) ac 1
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

* linear gain of every node of the signal path at f0, 2 f0 and 3 f0, for the harmonic trace
ac lin 3 35e6 105e6
write thd_ac.raw v(xdut.tia_in) v(xdut.xtia.d) v(xdut.tia_out) v(xdut.buf) v(bus)

* first amplitude from the small-signal transimpedance
let bus_35 = v(bus)[0]
let amplitude = 0.5/mag(bus_35)
set amplitude_amps = $&amplitude

* three passes of the transient correct for compression
* 1.2 us settles the loop and the bias filters, then 14 periods are kept
* values cross plots as variables, because each analysis opens a new plot
repeat 3
  alter @iele0[sin] = [ 0 $amplitude_amps 35e6 ]
  tran 0.1n 1.6u 1.2u 0.1n
  meas tran bus_max max v(bus) from=1.2u to=1.6u
  meas tran bus_min min v(bus) from=1.2u to=1.6u
  let swing = bus_max - bus_min

  * each correction at most a factor of 2, so a channel that cannot swing fails its rows
  let ratio = 2
  if swing > 0.5
    let ratio = 1/swing
  end
  let amplitude = $amplitude_amps*ratio
  set amplitude_amps = $&amplitude
end
print swing

* the supply currents go along for their 35 mhz parts
linearize v(xdut.tia_in) v(xdut.xtia.d) v(xdut.tia_out) v(xdut.buf) v(bus) i(vdd) i(vss)
write thd.raw v(xdut.tia_in) v(xdut.xtia.d) v(xdut.tia_out) v(xdut.buf) v(bus) i(vdd) i(vss)
.endc
.end
