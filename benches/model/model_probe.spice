.subckt model_probe in out ibias vdd vss csa_out sum_fe sum amp vg vgr
* channel wiring of cells/channel.spice with the summing node split between the pole-zero network (sum_fe)
* and the shaper (sum); a bench holds the one and drives the other
xcsa in csa_out ib_csa vdd vss csa_amp
xcaps in csa_out sum_fe vss feedback_caps
xfb in csa_out vd vgr vg sum_fe vped vss feedback_array
xbias ibias csa_out vd vgr vgr vg vped vref ib_csa ib_amp ib_buf por porb vdd vss replica_bias
xpor ibias por porb vdd vss power_on
xamp vref sum amp ib_amp vdd vss shaper_opamp
xnet sum amp shp vss shaper_network
xbuf shp out ib_buf vdd vss output_buffer

* wire load estimates, as in the channel
cw_csa csa_out vss 30f
cw_sum sum vss 20f
cw_amp amp vss 15f
.ends
