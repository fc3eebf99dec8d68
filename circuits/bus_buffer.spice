.subckt bus_buffer in out vbb vdd vss

* follower, n-well tied to out so there is no body effect
* minimum length keeps the 0.5 um bin threshold, 1.5 ua/um in strong inversion
XMBF vss in out out sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=0.5 nf=200 ad=290 as=292.9 pd=2058 ps=2078.58

* current source, 3.0 ma at 1.25 ua/um, 10 um fingers as in its diode
* vdsat 0.21 v keeps it in saturation at the top of the bus swing at ss
XMBS out vbbf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2400 l=1 nf=240 ad=348 as=350.9 pd=2469.6 ps=2490.18

* gate filter
* about 24 pf holds vbbf against the 0.6 pf cgd of mbs, which otherwise moves the
* source current with the bus and sets the buffer's hd2; corner about 0.3 mhz
XRB vbb vbbf vss sky130_fd_pr__res_high_po_0p69 l=25
* 25 um fingers in two rows
XCB vdd vbbf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=4 nf=80 ad=290 as=304.5 pd=2023.2 ps=2124.36

.ends bus_buffer
