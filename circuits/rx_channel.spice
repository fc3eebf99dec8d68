.subckt rx_channel ele0 ele1 bus sel oe pd iref vdd vss

xsel ele0 ele1 tia_in sel pd vdd vss input_select
xtia tia_in tia_out vbp vbpc vbn pd vdd vss tia_core
xbias iref pd vbp vbpc vbb vbn vdd vss bias
xbuf tia_out buf vbb vdd vss bus_buffer
xoe buf bus oe pd vdd vss out_switch

* wires between blocks only, estimates until the top level is drawn; the wiring inside
* each block comes from its extracted layout
cw_tia_in tia_in vss 60f
cw_tia_out tia_out vss 60f
cw_buf buf vss 120f
cw_bias vbp vss 40f
cw_bias_bus vbb vss 40f

* the follower's isolated p-well junction, beyond the 120 af/um2 overlap that extraction
* gives: the kit's junction data put about 0.38 pf on 1500 um2 at 2 v of reverse bias
cj_follower_well tia_out vdd 0.2p

.ends
