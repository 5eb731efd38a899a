gisanode CSA loop gain at the amplifier output
.include channel_probe.spice
.include fixture.spice
.param ileak=0 ibias_scale=1

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 in csa_drive csa_out sum sum amp amp vg vg vgr vgr channel_probe
cload out 0 2p


* Tian probe
vprobe csa_out csa_drive dc 0 ac 1
iprobe 0 csa_drive dc 0 ac 0

.include probe_op.spice

.control
set wr_singlescale
set wr_vecnames
save v(csa_drive) v(csa_out) i(vprobe)
ac dec 40 1k 10g
wrdata loop_voltage.txt v(csa_drive) v(csa_out) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 10g
wrdata loop_current.txt v(csa_drive) v(csa_out) i(vprobe)
.endc
.end
