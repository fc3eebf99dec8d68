core: loop gain and phase margin of the tia core with its element, switch and buffer

.include circuits/input_select.spice
.include circuits/bias.spice
.include circuits/bus_buffer.spice
.include circuits/out_switch.spice

vdd vdd 0 {vdd}
vss vss 0 0
* active mode
vpd pd 0 0
xsel ele0 ele1 tia_in sel pd vdd vss input_select
xdut tia_in tia_out vbp vbpc vbn pd vdd vss tia_core
xbias iref pd vbp vbpc vbb vbn vdd vss bias
xbuf tia_out buf vbb vdd vss bus_buffer
xoe buf bus oe pd vdd vss out_switch

* elements, 44 pf each with 1 pf of flip-chip parasitic
iele0 0 ele0 dc 0 ac 0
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

* loop probes
iprobe_in 0 tia_in dc 0 ac 0
iprobe_out 0 tia_out dc 0 ac 0

.control
set num_threads=1
op

* two-port of the core between tia_in and tia_out, in its circuit
set loop_in = tia_in
set loop_out = tia_out
.include benches/loop_gain.inc
.endc
.end
