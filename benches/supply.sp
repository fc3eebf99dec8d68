supply: supply and ground rejection of the channel, from vdd and vss to the bus

.include circuits/rx_channel.spice

* the supply sits on the channel's own vss, so a run on vss moves the ground alone
vss vss 0 0 ac 0
vdd vdd vss {vdd} ac 1
* active mode
vpd pd 0 0
xdut ele0 ele1 bus sel oe pd iref vdd vss rx_channel

* elements, 44 pf each with 1 pf of flip-chip parasitic, returned through vret
iele0 ret ele0 dc 0 ac 0
cele0 ele0 ret 44p
cpar0 ele0 ret 1p
cele1 ele1 ret 44p
cpar1 ele1 ret 1p
vret ret 0 0 ac 0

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

* supply to bus
ac dec 200 1e5 2e8
write supply.raw v(bus)
meas ac psr1_db find vdb(bus) at=1e6
meas ac psr17_db find vdb(bus) at=17.5e6
meas ac psr35_db find vdb(bus) at=35e6
meas ac psr52_db find vdb(bus) at=52.5e6
meas ac psr_band_grid_db max vdb(bus) from=17.5e6 to=52.5e6

* the grid's maximum leaves out the band's edges
let psr_band_db = max(max(psr_band_grid_db, psr17_db), psr52_db)
print psr1_db psr17_db psr35_db psr52_db psr_band_db
set psr35_value = $&psr35_db

* the element's transimpedance in the same deck, for the input-referred figure
alter vdd acmag=0
alter iele0 acmag=1
ac lin 1 35e6 35e6
let zt35_db = vdb(bus)
let psr35_input_db = $psr35_value - zt35_db
print zt35_db psr35_input_db

* ground: the channel's vss against the elements' return, then with the elements on vss;
* the bus is read against the channel's vss, as a stage on that ground sees it
alter iele0 acmag=0
alter vss acmag=1
ac lin 3 34e6 36e6
let bus_on_vss = v(bus) - v(vss)
meas ac gnd_db find vdb(bus_on_vss) at=35e6
alter vret acmag=1
ac lin 3 34e6 36e6
let bus_on_vss = v(bus) - v(vss)
meas ac gnd_local_db find vdb(bus_on_vss) at=35e6
.endc
.end
