.subckt rx_channel ele0 ele1 bus sel oe pd iref vdd vss

xsel ele0 ele1 tia_in sel pd vdd vss input_select
xtia tia_in tia_out vbp vbpc vbn pd vdd vss tia_core
xbias iref pd vbp vbpc vbb vbn vdd vss bias
xbuf tia_out buf vbb vdd vss bus_buffer
xoe buf bus oe pd vdd vss out_switch

* wires between blocks, written by python3 -m spurfree.wires from rx_channel.spice: do not edit
* 4.41 ff left out, between nets inside blocks, from ground to nets inside blocks
* and in couplings under 0.1 ff
cw_vdd_vss vdd vss 227.92f
cw_bus_vss bus vss 55.58f
cw_pd_vdd pd vdd 45.83f
cw_pd_vss pd vss 41.74f
cw_oe_vss oe vss 37.62f
cw_oe_vdd oe vdd 30.44f
cw_vbb_vss vbb vss 24.88f
cw_vbn_vss vbn vss 22.71f
cw_oe_pd oe pd 20.90f
cw_tia_out_vss tia_out vss 20.25f
cw_sel_vdd sel vdd 18.50f
cw_vbp_vss vbp vss 15.35f
cw_pd_vbpc pd vbpc 14.01f
cw_sel_vss sel vss 13.01f
cw_vbp_vdd vbp vdd 12.10f
cw_iref_vss iref vss 12.06f
cw_tia_in_vss tia_in vss 11.92f
cw_bus_vdd bus vdd 11.64f
cw_iref_vdd iref vdd 9.61f
cw_vbpc_vdd vbpc vdd 6.95f
cw_sel_tia_out sel tia_out 5.79f
cw_tia_out_vbn tia_out vbn 5.15f
cw_buf_vss buf vss 4.87f
cw_pd_sel pd sel 4.60f
cw_vbp_vbpc vbp vbpc 3.92f
cw_ele1_vss ele1 vss 3.27f
cw_vbb_vdd vbb vdd 3.25f
cw_pd_tia_out pd tia_out 2.81f
cw_ele0_vss ele0 vss 2.76f
cw_ele0_tia_in ele0 tia_in 1.55f
cw_vbpc_vss vbpc vss 1.51f
cw_vbn_vdd vbn vdd 1.37f
cw_pd_vbn pd vbn 1.11f
cw_tia_out_vdd tia_out vdd 1.10f
cw_iref_vbn iref vbn 1.00f
cw_bus_oe bus oe 0.94f
cw_bus_pd bus pd 0.91f
cw_vbb_vbp vbb vbp 0.87f
cw_vbb_vbn vbb vbn 0.85f
cw_pd_vbp pd vbp 0.83f
cw_buf_bus buf bus 0.81f
cw_iref_pd iref pd 0.81f
cw_tia_in_vbn tia_in vbn 0.79f
cw_iref_vbpc iref vbpc 0.67f
cw_pd_vbb pd vbb 0.59f
cw_vbb_vbpc vbb vbpc 0.52f
cw_sel_vbn sel vbn 0.48f
cw_vbn_vbpc vbn vbpc 0.48f
cw_iref_tia_out iref tia_out 0.35f
cw_tia_out_vbp tia_out vbp 0.35f
cw_iref_vbp iref vbp 0.34f
cw_vbn_vbp vbn vbp 0.34f
cw_iref_vbb iref vbb 0.32f
cw_tia_out_vbpc tia_out vbpc 0.32f
cw_buf_vbb buf vbb 0.29f
cw_buf_vdd buf vdd 0.23f
cw_sel_vbp sel vbp 0.22f
cw_tia_out_vbb tia_out vbb 0.20f
cw_oe_vbb oe vbb 0.19f
cw_sel_vbpc sel vbpc 0.11f
* end of wires

* the follower's isolated p-well junction, beyond the 120 af/um2 overlap that extraction
* gives: the kit's junction data put about 0.38 pf on 1500 um2 at 2 v of reverse bias
cj_follower_well tia_out vdd 0.2p

.ends
