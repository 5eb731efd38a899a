gisanode replica bias loop gain
.include fixture.spice
.param ileak=0 ibias_scale=1

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

xbias_source ibias 0 bias_source
xanode in 0 anode

* channel wired as in cells/channel.spice, with the loop broken at vg
xcsa in csa_out ib_csa vdd 0 csa_amp
xcaps in csa_out sum feedback_caps
xfb in csa_out vgr vg_load sum 0 feedback_array
xbias ibias vgr vg_drive vref ib_csa ib_amp ib_buf vdd 0 replica_bias
xamp vref sum amp ib_amp vdd 0 shaper_opamp
xnet sum amp shp 0 shaper_network
xbuf shp out ib_buf vdd 0 output_buffer
cw_csa csa_out 0 30f
cw_sum sum 0 20f
cw_amp amp 0 15f
cload out 0 2p

* Tian probe
vprobe vg_load vg_drive dc 0 ac 1
iprobe 0 vg_drive dc 0 ac 0

.control
op
let vg_error = abs(v(vg_load) - v(vgr))
if vg_error > 1e-4
  echo "Error: vg and vgr differ by more than 0.1 mV at the operating point"
end
set wr_singlescale
set wr_vecnames
save v(vg_drive) v(vg_load) i(vprobe)
ac dec 20 1 1g
wrdata loop_voltage.txt v(vg_drive) v(vg_load) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g
wrdata loop_current.txt v(vg_drive) v(vg_load) i(vprobe)
.endc
.end
