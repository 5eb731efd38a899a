.subckt channel_probe in out ibias vdd vss gate csa_drive csa_out sum_amp sum amp_drive amp vg_drive vg vgr_drive vgr
* channel wiring of cells/channel.spice with each loop net split into a driving and a loaded side;
* a bench shorts every pair but the one it probes
xcsa gate csa_drive ib_csa vdd vss csa_amp
xcaps in csa_out sum vss feedback_caps
xfb in csa_out vd vgr vg sum vped vss feedback_array
xbias ibias csa_out vd vgr_drive vgr vg_drive vped vref ib_csa ib_amp ib_buf por porb vdd vss replica_bias
xpor ibias por porb vdd vss power_on
xamp vref sum_amp amp_drive ib_amp vdd vss shaper_opamp
xnet sum amp shp vss shaper_network
xbuf shp out ib_buf vdd vss output_buffer

* wire load estimates, as in the channel
cw_csa csa_out vss 30f
cw_sum sum vss 20f
cw_amp amp vss 15f
.ends
