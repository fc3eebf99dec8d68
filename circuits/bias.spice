.subckt bias iref pd vbp vbpc vbb vbn vdd vss

* power-down decode; static, so minimum drive
XMDN pd_b pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP pd_b pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pin switch: opens the pin from the diode in power-down, so the chip's reference
* source rises to its compliance and stops; about 0.3 kohm, 15 mv on the pin at 50 ua
XMSW iref pd_b ig vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* clamp of the mirror gate line, and of vbn through its filter: every mirror and the
* follower sink off; only leakage to hold once the pin is open
XMCL ig pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-ups of the pmos diode lines, whose mirrors are then off: the load, its cascode
* and the bus source see vdd on their gates; 4 um settles 24 pf behind its filter well
* inside the time the filter itself takes
XMUP vbp pd_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUC vbpc pd_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUB vbb pd_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference diode
* 50 ua at 2.5 ua/um
XMN0 ig ig vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=6 as=6 pd=22 ps=22

* follower sink gate filter
* keeps the pin's noise off the sink, and the out swing that the sink's cgd puts on
* its gate away from the mirrors, which would feed it back to the load
* 24 pf holds vbn against that cgd, whose share of the out swing moved the sink
* current and set much of the hd2 at ff; corner about 0.2 mhz
XRN ig vbn vss sky130_fd_pr__res_high_po_0p69 l=20
XCN vss vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=4 nf=40 ad=290 as=290 pd=2000 ps=2000

* vbp, 100 ua into a pmos diode at 2.5 ua/um
XMN1 vbp ig vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=12 pd=42 ps=42
XMP0 vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=12 pd=42 ps=42

* vbpc, 50 ua into a narrow diode
* about 0.5 v below the load gate, so the load keeps its vdsat; 5 um, not 4, lifts vbpc
* toward the lower drain of the core, which balances thd at ss against ff
XMN2 vbpc ig vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=6 as=6 pd=22 ps=22
XMP1 vbpc vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=6 ps=6

* vbb, 50 ua into a wide diode at 1.25 ua/um for the bus current source
XMN3 vbb ig vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=6 as=6 pd=22 ps=22
XMP2 vbb vbb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=12 as=12 pd=42 ps=42

.ends
