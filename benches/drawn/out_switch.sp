out_switch: on-resistance from a to bus with 1 ma forced, a across the bus range

vdd vdd 0 {vdd}
vss vss 0 0

* enabled, active mode
voe oe 0 {vdd}
vpd pd 0 0

va a 0 dc 2.2
xdut a bus oe pd vdd vss out_switch
isink bus 0 dc 1m

.control
set num_threads=1
compose levels values 1.6 2.2 2.8
let ron_worst = 0
let k = 0
while k < 3
  let level = levels[k]
  alter va dc = $&level
  op
  let ron_worst = max(ron_worst, (v(a) - v(bus)) / 1m)
  let k = k + 1
end
echo ron_ohm = $&ron_worst
.endc
.end
