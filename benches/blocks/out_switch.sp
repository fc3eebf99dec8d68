out_switch block testbench


.param f_signal=35e6
.param a_swing=0.5

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

* enabled switch, oe rising at 2 ns through 1 kohm
voe_on oe_on_source 0 dc {vdd} pulse(0 {vdd} 2n 1n 1n 1 2)
roe_on oe_on_source oe_on 1k
va_on a_on_source 0 dc 2 sin(2 {a_swing} {f_signal} 50n)
ra_on a_on_source a_on 10
* active mode
vpd pd 0 0
xon a_on bus_on oe_on pd vdd vss out_switch
cbus_on bus_on 0 3.2p
rbus_on bus_on 0 310k
* 1 ma sink for the on-resistance sweep, zero elsewhere
iron bus_on 0 dc 0

* disabled switch, bus forced from 0 to vdd through 10 kohm
voe_off oe_off_source 0 dc 0 pulse(0 0 2n 1n 1n 1 2)
roe_off oe_off_source oe_off 1k
va_off a_off_source 0 dc 2 sin(2 {a_swing} {f_signal} 50n)
ra_off a_off_source a_off 10
xoff a_off bus_off oe_off pd vdd vss out_switch
vbus_off bus_off_source 0 dc 0
rbus_off bus_off_source bus_off 10k

.control
set num_threads=1
set behavior = none
if $?ngbehavior
  set behavior = $ngbehavior
end
strcmp hsa_mode $behavior hsa
if $hsa_mode ne 0
  echo error: run with ngbehavior=hsa so that nf fingers bin by finger width
  quit 1
end

* results live in the const plot, so declare them before the first analysis
let f = 35e6
let a_swing = 0.5
let periods = 10
let vdd_value = @vsupply[dc]
let ron_min = 0
let ron_max = 0
let hd2_worst = -1000
let hd2_low = 0
let hd2_mid = 0
let hd2_high = 0
let hd2 = 0
let hd2_total = 0
let hd2_total_worst = -1000
let i_off_dc = 0
let feed_worst = -1000
let feed = 0
let level = 0
let bus_level = 0
let k = 0
compose centers values 1.8 2.05 2.3
compose off_levels values 0 0.5 1
let tstop = 100n + periods / f
let tstep = 1 / f / 200

* on-resistance across the bus range
alter iron dc = 1m
dc va_on 1.3 2.8 0.01
let ron = (v(a_on) - v(bus_on)) / 1m
let ron_min = minimum(ron)
let ron_max = maximum(ron)
alter iron dc = 0

* off-state dc current, bus swept rail to rail
dc vbus_off 0 $&vdd_value 0.01
let i_off = (v(bus_off_source) - v(bus_off)) / 10k
let i_off_dc = maximum(abs(i_off))

* hd2 enabled and feedthrough disabled, one transient per level
while k < 3
  let level = centers[k]
  alter @va_on[sin] = [ $&level $&a_swing $&f 50n ]
  let bus_level = off_levels[k] * vdd_value
  alter vbus_off dc = $&bus_level
  tran $&tstep $&tstop 100n 10p
  linearize v(a_on) v(bus_on) v(a_off) v(bus_off) v(bus_off_source)
  let n = length(time)
  let weight = vector(n) lt (n - 1)
  let scale = 2 * n / (n - 1)
  let phase = 2 * pi * f * time
  let rotate1 = weight * exp(-1 * j(1) * phase)
  let rotate2 = weight * exp(-2 * j(1) * phase)

  * harmonics that the enabled switch adds between a and bus
  let a1 = scale * mean(v(a_on) * rotate1)
  let a2 = scale * mean(v(a_on) * rotate2)
  let b1 = scale * mean(v(bus_on) * rotate1)
  let b2 = scale * mean(v(bus_on) * rotate2)
  let hd2 = 20 * log10(mag(b2 - a2 * b1 / a1) / mag(b1))
  let hd2_total = 20 * log10(mag(b2) / mag(b1))
  if k = 0
    let hd2_low = hd2
  end
  if k = 1
    let hd2_mid = hd2
  end
  if k = 2
    let hd2_high = hd2
  end
  if hd2 > hd2_worst
    let hd2_worst = hd2
  end
  if hd2_total > hd2_total_worst
    let hd2_total_worst = hd2_total
  end

  * signal current through the disabled switch against the enabled load current
  let i_signal = (v(bus_off_source) - v(bus_off)) / 10k
  let c1 = scale * mean(v(a_off) * rotate1)
  let i1 = scale * mean(i_signal * rotate1)
  let feed = 20 * log10(mag(i1) / (2 * pi * f * 3.2e-12 * mag(c1)))
  if feed > feed_worst
    let feed_worst = feed
  end
  let k = k + 1
end

let i_off_ua = 1e6 * i_off_dc
echo ron_min_ohm = $&ron_min
echo ron_max_ohm = $&ron_max
echo hd2_bus1v8_dbc = $&hd2_low
echo hd2_bus2v05_dbc = $&hd2_mid
echo hd2_bus2v3_dbc = $&hd2_high
echo hd2_dbc = $&hd2_worst
echo hd2_bus_dbc = $&hd2_total_worst
echo off_current_ua = $&i_off_ua
echo off_feed_db = $&feed_worst
quit 0
.endc

.end
