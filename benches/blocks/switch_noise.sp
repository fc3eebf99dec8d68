switch_noise: thermal noise the kit gives one fully-on series switch


vsupply vdd 0 dc {vdd}
* corner temperature, read by the thermal reference below
bcelsius celsius 0 v=temper

* one series switch as in input_select, both ends at the tia input level
vleft left 0 dc 1.0
xms left vdd right 0 sky130_fd_pr__nfet_g5v0d10v5 w=560 l=0.5 nf=56 ad=81.2 as=84.1 pd=576.24 ps=596.82
vright far 0 dc 1.0 ac 1
rright far right 1meg noisy=0

.control
set num_threads=1
set sqrnoise
op
let ron_ohm = 1/@m.xms.msky130_fd_pr__nfet_g5v0d10v5[gds]
let kelvin = v(celsius) + 273.15
set ron_value = $&ron_ohm
set kelvin_value = $&kelvin
print ron_ohm

* output power at right is the switch's noise current times ron squared
noise v(right) vright lin 3 10e6 50e6 1
setplot noise1
let kit_power = onoise.m.xms.msky130_fd_pr__nfet_g5v0d10v5[1]
let kit_channel_power = onoise.m.xms.msky130_fd_pr__nfet_g5v0d10v5.id[1]
let thermal_power = 4*1.380649e-23*$kelvin_value*$ron_value
let kit_ratio = kit_power/thermal_power
let kit_channel_ratio = kit_channel_power/thermal_power
print kit_ratio kit_channel_ratio
.endc
.end
