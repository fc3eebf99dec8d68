input_select: on-resistance of each series switch with its channel at the amplifier's input level

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0

* sel low, 1 ma forced from ele0 into tia_in held at 1.1 v
vsel0 sel0 0 0
iforce0 0 ele0 dc 1m
vtia0 tia0 0 1.1
xsel0 ele0 ele1 tia0 sel0 pd vdd vss input_select

* sel high, the same through ele1
vsel1 sel1 0 {vdd}
iforce1 0 ele1b dc 1m
vtia1 tia1 0 1.1
xsel1 ele0b ele1b tia1 sel1 pd vdd vss input_select

.control
set num_threads=1
op
let ron_sel0_ohm = (v(ele0) - v(tia0)) / i(vtia0)
let ron_sel1_ohm = (v(ele1b) - v(tia1)) / i(vtia1)
print ron_sel0_ohm
print ron_sel1_ohm
.endc
.end
