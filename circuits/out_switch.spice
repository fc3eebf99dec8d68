.subckt out_switch a bus oe vdd vss

* enable decode
* holds the pmos gate against signal coupling from its 0.9 pf
XMIN oe_b oe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIP oe_b oe vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* transmission gate, drain (fewer diffusions) on bus
* wider gates lower ron but their nonlinear channel charge on a, driven by the
* follower's output resistance, costs more hd2 than they save at the bus
* small, because it turns off inside the swing at ff; it carries the bus below 1.5 v
XMTN bus oe a vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* carries the whole swing: its n-well follows a when enabled, so it has no body effect
XMTP bus oe_b a nw sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78

* well switch of the pmos
* enabled, the well takes a; disabled, vdd, so a bus above a forward-biases no junction
XMWA nw oe_b a nw sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.3 ps=64.3
* own well on vdd, because its drain sits at a when enabled
XMWB nw oe vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.2 ps=32.2

.ends out_switch
