.subckt tia_core in out vbp vbpc vbn vdd vss

* input device
* 4 ma at gm/id 4.35, l 2 um: low dibl, and the higher vgs lifts the drain window at ff and 85 c
XMCS d in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=900 l=2 nf=36 ad=261 as=261 pd=900 ps=900

* cascoded load
* 2.5 ua/um from vbp, vdsat 0.29 v, two halves to stay inside the 1 mm model bins
XMLD1 dl vbpf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 nf=32 ad=232 as=232 pd=800 ps=800
XMLD2 dl vbpf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 nf=32 ad=232 as=232 pd=800 ps=800
* short cascode, vdsat 0.25 v leaves the top of the drain swing in saturation at ss
XMLC d vbpc dl vdd sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=32 ad=232 as=232 pd=800 ps=800
* cascode gate held at ac ground, or the cgd of mlc lets it follow d
XCC vdd vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=450 l=4 nf=9 ad=65 as=65 pd=450 ps=450

* gain setting
* about 3.1 kohm, bounds a0 near 40 so the two-pole loop keeps 60 degrees of margin
XRD vdd d vss sky130_fd_pr__res_high_po_0p69 l=5.5

* gate filter of the load
* corner about 0.3 mhz, so vbp noise stays out of the band
XRFL vbp vbpf vss sky130_fd_pr__res_high_po_0p69 l=100
XCFL vdd vbpf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=900 l=4 nf=18 ad=130 as=130 pd=900 ps=900

* native follower, in an isolated p-well on its source
* no body effect, so its gain is 0.9 and the mcs drain swings 1.15 vpp, not 1.3
* l 1.8 um gives back part of the vgs that the body no longer adds, which balances
* the top of the drain swing at ss against its bottom at ff
XMSF1 vdd d out out sky130_fd_pr__nfet_05v0_nvt w=100 l=1.8 nf=4 ad=29 as=29 pd=100 ps=100
XMSF2 vdd d out out sky130_fd_pr__nfet_05v0_nvt w=100 l=1.8 nf=4 ad=29 as=29 pd=100 ps=100
XMSF3 vdd d out out sky130_fd_pr__nfet_05v0_nvt w=100 l=1.8 nf=4 ad=29 as=29 pd=100 ps=100
XMSF4 vdd d out out sky130_fd_pr__nfet_05v0_nvt w=100 l=1.8 nf=4 ad=29 as=29 pd=100 ps=100
XMSF5 vdd d out out sky130_fd_pr__nfet_05v0_nvt w=100 l=1.8 nf=4 ad=29 as=29 pd=100 ps=100
XMSF6 vdd d out out sky130_fd_pr__nfet_05v0_nvt w=100 l=1.8 nf=4 ad=29 as=29 pd=100 ps=100
* 2.5 ma, 50 times the bias diode
XMSK out vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1 nf=40 ad=290 as=290 pd=1000 ps=1000

* feedback
* one straight body, 1.09 kohm with its heads, zt35 of 60.5 dbohm at tt
* cf with the cgd of mcs damps the loop, peaking below 0.1 db at every corner
XRF out in vss sky130_fd_pr__res_high_po_1p41 l=3.5
XCF out in sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends
