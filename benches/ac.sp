ac: transimpedance, bandwidth and loop gain of the channel

.include circuits/rx_channel.spice

vdd vdd 0 {vdd}
vss vss 0 0
xdut ele0 ele1 bus sel oe iref vdd vss rx_channel

* elements, 44 pf each with 1 pf of flip-chip parasitic
iele0 0 ele0 dc 0 ac 1
cele0 ele0 0 44p
cpar0 ele0 0 1p
iele1 0 ele1 dc 0 ac 0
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

* loop probes, idle until the loop runs
iprobe_in 0 xdut.tia_in dc 0 ac 0
iprobe_out 0 xdut.tia_out dc 0 ac 0

.control
set num_threads=1
op

* transimpedance from ele0 to the bus
ac dec 100 1e3 2e9
write ac.raw v(bus)
meas ac zt35_db find vdb(bus) at=35e6
meas ac zt1_db find vdb(bus) at=1e6
meas ac zmax_db max vdb(bus) from=1e6 to=2e9
let f3_level = zt1_db - 3
meas ac f3db_hz when vdb(bus)=f3_level fall=last
let f3db_mhz = f3db_hz/1e6
let peaking_db = zmax_db - zt1_db
print f3db_mhz peaking_db

* loop gain from the two-port admittance of tia_in and tia_out
* the non-reciprocal part of y is taken as the amplifier, the rest as its feedback network
alter iele0 acmag=0
alter iprobe_in acmag=1
ac dec 100 1e3 2e9
let z11 = v(xdut.tia_in)
let z21 = v(xdut.tia_out)
alter iprobe_in acmag=0
alter iprobe_out acmag=1
ac dec 100 1e3 2e9
let z12 = v(xdut.tia_in)
let z22 = v(xdut.tia_out)
let det = ac2.z11*z22 - z12*ac2.z21
let y11 = z22/det
let y22 = ac2.z11/det
let y12 = -z12/det
let y21 = -ac2.z21/det
let loop = -(y21 - y12)*y12/(y11*y22 - y12*y12)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac a0_db find loop_db at=1e3
meas ac a0_deg find loop_deg at=1e3
meas ac t35_db find loop_db at=35e6
meas ac fc_hz when loop_db=0 fall=last
meas ac fc_deg find loop_deg at=fc_hz
let a0 = 10^(a0_db/20)
let fc_mhz = fc_hz/1e6
let pm_deg = 180 + fc_deg - a0_deg

* the continuous phase may have gone once round
if pm_deg > 180
  let pm_deg = pm_deg - 360
end
print a0 t35_db fc_mhz pm_deg
.endc
.end
