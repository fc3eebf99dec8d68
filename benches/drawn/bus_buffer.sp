bus_buffer: small-signal gain from in to out at 35 mhz into the bus capacitance

vdd vdd 0 {vdd}
vss vss 0 0

* bias diode carrying 50 ua, as in the bias block
xdiode vbb vbb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4
isink vbb 0 50u

vin in 0 dc 1.2 ac 1
xdut in out vbb vdd vss bus_buffer
cbus out 0 3.2p

.control
set num_threads=1
op
ac lin 1 35meg 35meg
let gain = mag(v(out) / v(in))
echo gain_35mhz = $&gain
.endc
.end
