model select: the selected series switch and its element in place

vdd vdd 0 {vdd}
vss vss 0 0
* active mode
vpd pd 0 0
xsel ele0 ele1 tia_in sel pd vdd vss input_select

* unselected element on its shunt switch
cele1 ele1 0 44p
cpar1 ele1 0 1p

* both sides held at the level of tia_in, which the element carries at dc
vele ele0 0 dc {tia_in_dc} ac 0
vtia tia_in 0 dc {tia_in_dc} ac 0

vsel sel_source 0 0
rsel sel_source sel 1k

.control
set num_threads=1
op

alter vele acmag=1
ac dec 50 1e3 2e9
let element_current = -i(vele)
let input_current = -i(vtia)
write select_element.raw element_current input_current

alter vele acmag=0
alter vtia acmag=1
ac dec 50 1e3 2e9
let element_current = -i(vele)
let input_current = -i(vtia)
write select_input.raw element_current input_current
.endc
.end
