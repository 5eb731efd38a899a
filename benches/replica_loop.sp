gisanode replica bias loop gain at the filtered gate
.include channel_probe.spice
.include fixture.spice
.param ileak=0 ibias_scale=1

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 in csa_out csa_out sum sum amp amp vg_drive vg_load channel_probe
cload out 0 2p

* Tian probe
vprobe vg_load vg_drive dc 0 ac 1
iprobe 0 vg_drive dc 0 ac 0

.control
* a step size of 0 turns the transient fallback off, so an operating point that fails ends in an error
optran 1 1 1 0 10u 0
op
let vg_error = abs(v(vg_load) - v(xch.vgr))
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
