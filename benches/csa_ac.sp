gisanode CSA open-loop gain with its feedback and pole-zero loads
.include channel_probe.spice
.include fixture.spice
.param ibias_scale=1 ileak=0

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 gate csa_out csa_out sum sum amp amp vg vg vgr vgr channel_probe
cload out 0 2p

* loop closed for DC through the resistor, signal through the capacitor; the gain is read against the gate itself
rbreak in gate 10meg
cdrive gate drive 10p
vdrive drive 0 dc 0 ac 1

.include probe_op.spice

.control
ac dec 10 100 1meg
meas ac out_db find vdb(csa_out) at=1e3
meas ac gate_db find vdb(gate) at=1e3
let gain_db = out_db - gate_db
print gain_db
.endc
.end
