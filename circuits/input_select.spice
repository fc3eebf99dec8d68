.subckt input_select ele0 ele1 tia_in sel pd vdd vss

* select decode
XMI1N sel_b sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1P sel_b sel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* series switch gates, nor of the selection and pd, so power-down opens both switches
* each holds its switch gate as firmly as the inverter it replaces: 4 um pull-downs,
* and two 16 um pmos in series for the 8 um pull-up; pd sits next to vdd, as it is static
XMG0A g0 sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG0B g0 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG0C g0s pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMG0D g0 sel g0s vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMG1A g1 sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG1B g1 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG1C g1s pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMG1D g1 sel_b g1s vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* shunt switch gates, each the inverse of its series gate, so an element whose switch is
* open is held at vss, in power-down both
XMH0N h0 g0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH0P h0 g0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMH1N h1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH1P h1 g1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* series switches, drain (fewer diffusions) on tia_in
* ron 6.8 ohm at ss with channel at 1.1 v, 560 um in 10 um fingers
XMS0 tia_in g0 ele0 vss sky130_fd_pr__nfet_g5v0d10v5 w=560 l=0.5 nf=56 ad=81.2 as=84.1 pd=576.24 ps=596.82
* ron 6.8 ohm at ss with channel at 1.1 v, 560 um in 10 um fingers
XMS1 tia_in g1 ele1 vss sky130_fd_pr__nfet_g5v0d10v5 w=560 l=0.5 nf=56 ad=81.2 as=84.1 pd=576.24 ps=596.82

* shunt switches
* ron 10.5 ohm at ss with source at vss, well below 101 ohm of 45 pf at 35 mhz
XMH0 ele0 h0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
* ron 10.5 ohm at ss with source at vss, well below 101 ohm of 45 pf at 35 mhz
XMH1 ele1 h1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

.ends input_select
