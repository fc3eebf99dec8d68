rx_channel: transimpedance of the drawn channel, flat from its extraction

vdd vdd 0 {vdd}
vss vss 0 0
* active mode
vpd pd 0 0
xdut ele0 ele1 bus sel oe pd iref vdd vss rx_channel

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

.control
set num_threads=1
op
ac dec 100 1e3 2e9
meas ac zt35_db find vdb(bus) at=35e6
meas ac zt1_db find vdb(bus) at=1e6
meas ac zmax_db max vdb(bus) from=1e6 to=2e9
let f3_level = zt1_db - 3
meas ac f3db_hz when vdb(bus)=f3_level fall=last
let f3db_mhz = f3db_hz/1e6
let peaking_db = zmax_db - zt1_db
print f3db_mhz peaking_db
.endc
.end
