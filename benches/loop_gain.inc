* loop gain from the two-port admittance between the probes on $loop_in and $loop_out
* the non-reciprocal part of y is taken as the amplifier, the rest as its feedback network
alter iprobe_in acmag=1
alter iprobe_out acmag=0
ac dec 100 1e3 2e9
let z11 = v($loop_in)
let z21 = v($loop_out)
set forward = $curplot
alter iprobe_in acmag=0
alter iprobe_out acmag=1
ac dec 100 1e3 2e9
let z12 = v($loop_in)
let z22 = v($loop_out)
let det = {$forward}.z11*z22 - z12*{$forward}.z21
let y11 = z22/det
let y22 = {$forward}.z11/det
let y12 = -z12/det
let y21 = -{$forward}.z21/det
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
