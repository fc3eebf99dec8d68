.subckt out_switch a bus oe pd vdd vss

* enable decode, en = oe and not pd, so power-down releases the bus as oe low does
XMON oe_n oe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP oe_n oe vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nor of oe_n and pd drives the nmos gate, which oe drove through 1 kohm before:
* two 40 um pmos in series hold it high with about 0.3 kohm against its 0.2 pf
XMEA en oe_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMEB en pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMEC ens pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XMED en oe_n ens vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
* holds the pmos gate against signal coupling from its 0.9 pf
XMIN en_b en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIP en_b en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* transmission gate, drain (fewer diffusions) on bus
* wider gates lower ron but their nonlinear channel charge on a, driven by the
* follower's output resistance, costs more hd2 than they save at the bus
* small, because it turns off inside the swing at ff; it carries the bus below 1.5 v
XMTN bus en a vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* carries the whole swing: its n-well follows a when enabled, so it has no body effect
XMTP bus en_b a nw sky130_fd_pr__pfet_g5v0d10v5 w=800 l=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.78

* well switch of the pmos
* enabled, the well takes a; disabled, vdd, so a bus above a forward-biases no junction
XMWA nw en_b a nw sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.3 ps=64.3
* own well on vdd, because its drain sits at a when enabled
XMWB nw en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.2 ps=32.2

.ends out_switch
