core: loop gain and phase margin of the tia core with its element, switch and buffer

.include circuits/input_select.spice
.include circuits/bias.spice
.include circuits/bus_buffer.spice
.include circuits/out_switch.spice

vdd vdd 0 {vdd}
vss vss 0 0
xsel ele0 ele1 tia_in sel vdd vss input_select
xdut tia_in tia_out vbp vbpc vbn vdd vss tia_core
xbias iref vbp vbpc vbb vbn vdd vss bias
xbuf tia_out buf vbb vdd vss bus_buffer
xoe buf bus oe vdd vss out_switch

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
iprobe_in 0 tia_in dc 0 ac 1
iprobe_out 0 tia_out dc 0 ac 0

.control
set num_threads=1
op

* two-port of the core between tia_in and tia_out, in its circuit
* the non-reciprocal part of y is the amplifier, the rest its feedback network
ac dec 100 1e3 2e9
let z11 = v(tia_in)
let z21 = v(tia_out)
alter iprobe_in acmag=0
alter iprobe_out acmag=1
ac dec 100 1e3 2e9
let z12 = v(tia_in)
let z22 = v(tia_out)
let det = ac1.z11*z22 - z12*ac1.z21
let y11 = z22/det
let y22 = ac1.z11/det
let y12 = -z12/det
let y21 = -ac1.z21/det
let loop = -(y21 - y12)*y12/(y11*y22 - y12*y12)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac a0_db find loop_db at=1e3
meas ac a0_deg find loop_deg at=1e3
meas ac t35_db find loop_db at=35e6
meas ac t70_db find loop_db at=70e6
meas ac fc_hz when loop_db=0 fall=last
meas ac fc_deg find loop_deg at=fc_hz
let a0 = 10^(a0_db/20)
let fc_mhz = fc_hz/1e6
let pm_deg = 180 + fc_deg - a0_deg

* the continuous phase may have gone once round
if pm_deg > 180
  let pm_deg = pm_deg - 360
end
print a0 t35_db t70_db fc_mhz pm_deg
.endc
.end
