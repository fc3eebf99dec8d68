.subckt tia_core in out vbp vbpc vbn pd vdd vss

* input device
* 5 ma at l 2 um: low dibl, and the higher vgs lifts the drain window at ff and 85 c;
* 1000 um at 5 ma keeps the overdrive of 900 um at 4 ma, and its own hd2, about vout/(8 i r),
* falls with the current (design notes, where thd is made)
XMCS d in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=2 nf=40 ad=290 as=290 pd=1000 ps=1000

* cascoded load
* 2.5 ua/um from vbp, 4.5 ma, vdsat 0.29 v, two halves to stay inside the 1 mm model bins
XMLD1 dl vbpf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=900 l=1 nf=36 ad=261 as=261 pd=900 ps=900
XMLD2 dl vbpf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=900 l=1 nf=36 ad=261 as=261 pd=900 ps=900
* short cascode, vdsat 0.25 v leaves the top of the drain swing in saturation at ss;
* its n-well on its source, so its drain junction hangs on dl and not on vdd
XMLC d vbpc dl dl sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=32 ad=232 as=232 pd=800 ps=800
* cascode gate held at ac ground, or the cgd of mlc lets it follow d
XCC vdd vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=450 l=4 nf=9 ad=65 as=65 pd=450 ps=450

* gain setting
* about 3.1 kohm, bounds a0 near 40 so the two-pole loop keeps 60 degrees of margin
XRD vdd d vss sky130_fd_pr__res_high_po_0p69 l=5.5

* supply balance
* the load's supply current reaches d in phase with rd's; 0.7 pf from vdd onto in
* takes it back out, as the series switches' gates do for rd's own. a mos capacitor,
* as its oxide tracks the gate capacitances that set the balance at ss and ff
XCBL vdd in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=4 nf=2 ad=8.7 as=8.7 pd=62.32 ps=62.32

* gate filter of the load
* corner about 0.3 mhz, so vbp noise stays out of the band
XRFL vbp vbpf vss sky130_fd_pr__res_high_po_0p69 l=100
XCFL vdd vbpf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=900 l=4 nf=18 ad=130 as=130 pd=900 ps=900

* native follower, in an isolated p-well on its source
* no body effect, so its gain is 0.9 and the mcs drain swings 1.15 vpp, not 1.3
* l 1.8 um gives back part of the vgs that the body no longer adds, which balances
* the top of the drain swing at ss against its bottom at ff; 900 um at 2 ma, a lower vgs
* than 600 um at 2.5 ma, rests d lower for the top of its swing at ss
XMSF1 fd d out out sky130_fd_pr__nfet_05v0_nvt w=150 l=1.8 nf=6 ad=43.5 as=43.5 pd=150 ps=150
XMSF2 fd d out out sky130_fd_pr__nfet_05v0_nvt w=150 l=1.8 nf=6 ad=43.5 as=43.5 pd=150 ps=150
XMSF3 fd d out out sky130_fd_pr__nfet_05v0_nvt w=150 l=1.8 nf=6 ad=43.5 as=43.5 pd=150 ps=150
XMSF4 fd d out out sky130_fd_pr__nfet_05v0_nvt w=150 l=1.8 nf=6 ad=43.5 as=43.5 pd=150 ps=150
XMSF5 fd d out out sky130_fd_pr__nfet_05v0_nvt w=150 l=1.8 nf=6 ad=43.5 as=43.5 pd=150 ps=150
XMSF6 fd d out out sky130_fd_pr__nfet_05v0_nvt w=150 l=1.8 nf=6 ad=43.5 as=43.5 pd=150 ps=150
* follower header, off in power-down, or rd would lift d and the follower would charge
* out and, through rf, the mcs gate; on, 50 um is about 80 ohm, the resistor of the
* drain filter, and drops 0.16 v of the follower's 2 v of v_ds at 2 ma; 40 um cost
* 0.3 db of thd at ss
XMHD fd pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=2 ad=7.25 as=10.88 pd=52.9 ps=79.35
* drain filter with the header: 30 pf to vss takes the supply on the follower's drain,
* which its cgd puts on d, down 2.5 db at 35 mhz and 4.7 db at 52.5 mhz
XCFD vss fd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2500 l=4 nf=50 ad=362.5 as=362.5 pd=2500 ps=2500
* pull-down of out in power-down, which takes in through rf and keeps mcs off;
* leakage is all it holds, so 2 um, a few ff on out
XMPD out pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 ma, 40 times the bias diode: 0.5 ma moved to mcs, where it lowers the core's own hd2
* more than it raises the follower's
XMSK out vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=1 nf=32 ad=232 as=232 pd=800 ps=800

* feedback
* one straight body, 1.09 kohm with its heads, zt35 of 60.5 dbohm at tt
* cf with the cgd of mcs damps the loop: 57 degrees of margin, peaking at most 0.93 db
* at the three corners with all five blocks extracted, against 1.5 db allowed
XRF out in vss sky130_fd_pr__res_high_po_1p41 l=3.5
XCF out in sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends
