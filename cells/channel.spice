.subckt channel in out ibias vdd vss
xcsa in csa_out ib_csa vdd vss csa_amp
xcaps in csa_out sum vss feedback_caps
xfb in csa_out vd vgr vg sum vped vss feedback_array
xbias ibias csa_out vd vgr vgr vg vped vref ib_csa ib_amp ib_buf por porb vdd vss replica_bias
xpor ibias por porb vdd vss power_on
xamp vref sum amp ib_amp vdd vss shaper_opamp
xnet sum amp shp vss shaper_network
xbuf shp out ib_buf vdd vss output_buffer

* wire load estimates for the routes between blocks, which no layout script draws; each block's own wiring
* comes from its extraction
cw_csa csa_out vss 30f
cw_sum sum vss 20f
cw_amp amp vss 15f
.ends
