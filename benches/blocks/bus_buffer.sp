bus_buffer block testbench

.param f_signal=35e6

vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

* bias as in the channel
iref 0 iref 50u
rref iref 0 1meg
* active mode
vpd pd 0 0
xbias iref pd vbp vbpc vbb vbn vdd vss bias

* tia output through the native follower's output resistance
vin in_source 0 dc 1.2 ac 1 sin(1.2 0.55 {f_signal} 50n)
rin in_source in 60

xdut in buf vbb vdd vss bus_buffer

* enabled out_switch and the bus
voe oe_source 0 dc {vdd}
roe oe_source oe 1k
xswitch buf bus oe pd vdd vss out_switch
cbus bus 0 3.2p
rbus bus 0 310k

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
* the tia output rests at 1.19 to 1.25 v over the corners
let f = 35e6
let periods = 10
let vdd_value = @vsupply[dc]
compose levels values 1.15 1.25
let tstop = 300n + periods / f
let tstep = 1 / f / 200
let k = 0
let level = 0
let top = 0
let swing = 0
let gain = 0
let margin = 1000
let vgs = 0
let idd = 0
let cin = 0
let hd2_buf_worst = -1000
let hd3_buf_worst = -1000
let hd2_bus_worst = -1000
let hd3_bus_worst = -1000
let thd_worst = -1000
let vpp_bus = 0

while k < 2
  let level = levels[k]

  * operating point, and the current source at the top of the swing
  alter vin dc = $&level
  op
  let vgs = v(buf) - v(in)
  let idd = -i(vsupply)
  let top = level + 0.55
  alter vin dc = $&top
  op
  let margin = min(margin, vdd_value - v(buf) - abs(@m.xdut.xmbs.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  alter vin dc = $&level

  * small-signal gain, and the input capacitance that the tia output sees
  op
  ac lin 1 $&f $&f
  let gain = mag(v(bus) / v(in))
  let y = (1 - v(in)) / 60 / v(in)
  let cin = imag(y) / (2 * pi * f)

  * 1 vpp at the bus
  let swing = 0.5 / mag(v(bus) / v(in_source))
  alter @vin[sin] = [ $&level $&swing $&f 50n ]
  tran $&tstep $&tstop 300n 10p
  linearize v(buf) v(bus)
  let n = length(time)
  let weight = vector(n) lt (n - 1)
  let scale = 2 * n / (n - 1)
  let phase = 2 * pi * f * time
  let o1 = scale * mean(v(buf) * weight * exp(-1 * j(1) * phase))
  let o2 = scale * mean(v(buf) * weight * exp(-2 * j(1) * phase))
  let o3 = scale * mean(v(buf) * weight * exp(-3 * j(1) * phase))
  let b1 = scale * mean(v(bus) * weight * exp(-1 * j(1) * phase))
  let b2 = scale * mean(v(bus) * weight * exp(-2 * j(1) * phase))
  let b3 = scale * mean(v(bus) * weight * exp(-3 * j(1) * phase))
  let hd2_buf_worst = max(hd2_buf_worst, 20 * log10(mag(o2) / mag(o1)))
  let hd3_buf_worst = max(hd3_buf_worst, 20 * log10(mag(o3) / mag(o1)))
  let hd2_bus_worst = max(hd2_bus_worst, 20 * log10(mag(b2) / mag(b1)))
  let hd3_bus_worst = max(hd3_bus_worst, 20 * log10(mag(b3) / mag(b1)))
  let thd_worst = max(thd_worst, 10 * log10((mag(b2)^2 + mag(b3)^2) / mag(b1)^2))
  let vpp_bus = 2 * mag(b1)
  let k = k + 1
end

let idd_ma = 1e3 * idd
let cin_pf = 1e12 * cin
echo vgs_v = $&vgs
echo idd_ma = $&idd_ma
echo mbs_margin_v = $&margin
echo gain_35mhz = $&gain
echo cin_pf = $&cin_pf
echo vpp_bus_v = $&vpp_bus
echo hd2_buf_dbc = $&hd2_buf_worst
echo hd3_buf_dbc = $&hd3_buf_worst
echo hd2_bus_dbc = $&hd2_bus_worst
echo hd3_bus_dbc = $&hd3_bus_worst
echo thd_bus_dbc = $&thd_worst
quit 0
.endc

.end
