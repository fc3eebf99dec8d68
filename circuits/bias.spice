.subckt bias iref vbp vbpc vbb vbn vdd vss

* reference diode
* 50 ua at 2.5 ua/um
XMN0 iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=6 as=6 pd=22 ps=22

* follower sink gate filter
* keeps the pin's noise off the sink, and the out swing that the sink's cgd puts on
* its gate away from the mirrors, which would feed it back to the load
* 24 pf holds vbn against that cgd, whose share of the out swing moved the sink
* current and set much of the hd2 at ff; corner about 0.2 mhz
XRN iref vbn vss sky130_fd_pr__res_high_po_0p69 l=20
XCN vss vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=4 nf=40 ad=290 as=290 pd=2000 ps=2000

* vbp, 100 ua into a pmos diode at 2.5 ua/um
XMN1 vbp iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=12 pd=42 ps=42
XMP0 vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=12 pd=42 ps=42

* vbpc, 50 ua into a narrow diode
* about 0.5 v below the load gate, so the load keeps its vdsat
XMN2 vbpc iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=6 as=6 pd=22 ps=22
XMP1 vbpc vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.2 as=1.2 pd=5 ps=5

* vbb, 50 ua into a wide diode at 1.25 ua/um for the bus current source
XMN3 vbb iref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=6 as=6 pd=22 ps=22
XMP2 vbb vbb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=12 pd=42 ps=42

.ends
