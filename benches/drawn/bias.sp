bias: current that the vbp mirror sinks with 50 ua into iref

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
iref 0 iref 50u
xdut iref pd vbp vbpc vbb vbn vdd vss bias

* vbp is held at vdd, where its pmos diode and pull-up are off, because at the
* diode's own voltage the sense source would carry only the difference of the two
vhold hold 0 {vdd}
vsense hold vbp 0

.control
set num_threads=1
op
let ibp_ua = i(vsense) * 1e6
print ibp_ua
.endc
.end
