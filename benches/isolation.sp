isolation: unselected element against the selected one at 35 mhz

.include circuits/rx_channel.spice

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
let supply = v(vdd)
set supply_volts = $&supply

* sel low, ele0 selected
ac lin 1 35e6 35e6
let selected = mag(v(bus))
set selected_volts = $&selected
alter iele0 acmag=0
alter iele1 acmag=1
ac lin 1 35e6 35e6
let iso_db = db(mag(v(bus))/$selected_volts)
print iso_db

* sel high, ele1 selected
alter vsel = $supply_volts
ac lin 1 35e6 35e6
let selected = mag(v(bus))
set selected_volts = $&selected
alter iele1 acmag=0
alter iele0 acmag=1
ac lin 1 35e6 35e6
let iso_db = db(mag(v(bus))/$selected_volts)
print iso_db
.endc
.end
