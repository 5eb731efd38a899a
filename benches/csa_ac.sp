gisanode CSA open-loop gain with its feedback and pole-zero loads
.include channel_probe.spice
.include fixture.spice
.param ibias_scale=1 ileak=0

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 gate csa_out csa_out sum sum amp amp vg vg channel_probe
cload out 0 2p

* loop closed for DC through the inductor, signal through the capacitor
lbreak in gate 1g
cdrive gate drive 1
vdrive drive 0 dc 0 ac 1

.control
* a step size of 0 turns the transient fallback off, so an operating point that fails ends in an error
optran 1 1 1 0 10u 0
op
let vg_error = abs(v(vg) - v(xch.vgr))
if vg_error > 1e-4
  echo "Error: vg and vgr differ by more than 0.1 mV at the operating point"
end
ac dec 10 100 1meg
meas ac gain_db find vdb(csa_out) at=1e3
.endc
.end
