supply_trace: each device group's vdd to the bus, on the copies with vdd split by group

.include build/supply/rx_channel.spice

* every group's vdd has a source of its own on the channel's vss, as vdd has in the supply bench
vss vss 0 0
vdd vdd vss {vdd} ac 0
vdd_select vdd_select vss {vdd} ac 0
vdd_rd vdd_rd vss {vdd} ac 0
vdd_load vdd_load vss {vdd} ac 0
vdd_header vdd_header vss {vdd} ac 0
vdd_balance vdd_balance vss {vdd} ac 0
vdd_core_other vdd_core_other vss {vdd} ac 0
vdd_bias vdd_bias vss {vdd} ac 0
vdd_buffer vdd_buffer vss {vdd} ac 0
vdd_out_switch vdd_out_switch vss {vdd} ac 0
vdd_wiring vdd_wiring vss {vdd} ac 0
* active mode
vpd pd 0 0
xdut ele0 ele1 bus sel oe pd iref vdd vss vdd_select vdd_rd vdd_load vdd_header vdd_balance vdd_core_other
+ vdd_bias vdd_buffer vdd_out_switch vdd_wiring rx_channel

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

* one group's source at a time; the bus phasors go to group_GROUP.raw
foreach group select rd load header balance core_other bias buffer out_switch wiring
  alter vdd_{$group} acmag=1
  ac lin 3 17.5e6 52.5e6
  write group_{$group}.raw v(bus)
  meas ac {$group}35_db find vdb(bus) at=35e6
  alter vdd_{$group} acmag=0
end
.endc
.end
