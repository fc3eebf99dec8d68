crosstalk: a disabled channel's element at the bus, against the enabled channel's, at 35 mhz

.include circuits/rx_channel.spice

vdd vdd 0 {vdd}
vss vss 0 0

* channel a drives the bus, channel b is active with oe low
xa elea0 elea1 bus sela oea pda irefa vdd vss rx_channel
xb eleb0 eleb1 bus selb oeb pdb irefb vdd vss rx_channel

* elements of channel a, 44 pf each with 1 pf of flip-chip parasitic
iela0 0 elea0 dc 0 ac 1
cela0 elea0 0 44p
cpara0 elea0 0 1p
cela1 elea1 0 44p
cpara1 elea1 0 1p

* elements of channel b
ielb0 0 eleb0 dc 0 ac 0
celb0 eleb0 0 44p
cparb0 eleb0 0 1p
celb1 eleb1 0 44p
cparb1 eleb1 0 1p

* bus load
cbus bus 0 3.2p
rbus bus 0 310k

* controls and reference of channel a, ele0 selected, oe high
vpda pda 0 0
vsela sela_source 0 0
rsela sela_source sela 1k
voea oea_source 0 {vdd}
roea oea_source oea 1k
irefa 0 irefa 50u
rrefa irefa 0 1meg

* controls and reference of channel b, ele0 selected, oe low
vpdb pdb 0 0
vselb selb_source 0 0
rselb selb_source selb 1k
voeb oeb_source 0 0
roeb oeb_source oeb 1k
irefb 0 irefb 50u
rrefb irefb 0 1meg

.control
set num_threads=1
op

* channel a's element alone
ac lin 1 35e6 35e6
let enabled = mag(v(bus))
set enabled_volts = $&enabled
let zt_enabled_db = db(enabled)
print zt_enabled_db

* channel b's element alone, the same current
alter iela0 acmag=0
alter ielb0 acmag=1
ac lin 1 35e6 35e6
let crosstalk_db = db(mag(v(bus))/$enabled_volts)
print crosstalk_db
.endc
.end
