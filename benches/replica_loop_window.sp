gisanode replica loop gain inside the power-on window
.include channel_probe.spice
.include fixture.spice
.param ileak=0 ibias_scale=1

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 in csa_out csa_out sum sum amp amp vg_drive vg vgr_drive vgr channel_probe
cload out 0 2p

* the window held open
* The power-on timer's capacitor is held at 0 V, so that por stays high and porb low and the kick, the
* clamp and the gate buffer stay in the circuit for the operating point and every AC run.
vtimer xch.xpor.t 0 dc 0

* Tian probes, the array gate first
vprobe vgr vgr_drive dc 0 ac 1
iprobe 0 vgr_drive dc 0 ac 0
vprobe_vg vg vg_drive dc 0 ac 0
iprobe_vg 0 vg_drive dc 0 ac 0

.control
* inside the window the gate buffer drives vg, and its offset leaves vg a few millivolts from vgr
set op_vg_tolerance = 5e-3
.endc
.include probe_op.spice

.control
let por_level = v(xch.por)
echo "op: por at $&por_level V"
if por_level < 0.9
  echo "Error: the power-on window is not open at the operating point"
end
set wr_singlescale
set wr_vecnames
save v(vgr_drive) v(vgr) i(vprobe) v(vg_drive) v(vg) i(vprobe_vg)
ac dec 20 1 1g
wrdata loop_voltage.txt v(vgr_drive) v(vgr) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1g
wrdata loop_current.txt v(vgr_drive) v(vgr) i(vprobe)
alter iprobe ac = 0
alter vprobe_vg ac = 1
ac dec 20 1 1g
wrdata vg_voltage.txt v(vg_drive) v(vg) i(vprobe_vg)
alter vprobe_vg ac = 0
alter iprobe_vg ac = 1
ac dec 20 1 1g
wrdata vg_current.txt v(vg_drive) v(vg) i(vprobe_vg)
.endc
.end
