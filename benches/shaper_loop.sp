gisanode shaper loop gain at the op-amp output, and the op-amp gain-bandwidth
.include channel_probe.spice
.include fixture.spice
.param ileak=0 ibias_scale=1

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

* channel with the shaper loop broken at the op-amp output
xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 in csa_out csa_out sum sum amp_drive amp vg vg vgr vgr channel_probe
cload out 0 2p

vprobe amp amp_drive dc 0 ac 1
iprobe 0 amp_drive dc 0 ac 0

* second channel, op-amp inverting input closed for DC only
xbias_open ibias_open 0 bias_source
xanode_open in_open 0 anode
xopen in_open out_open ibias_open vdd 0 in_open csa_open csa_open sum_amp_open sum_open amp_open amp_open vg_open vg_open vgr_open vgr_open channel_probe
cload_open out_open 0 2p
ropen sum_open sum_amp_open 10meg
cdrive sum_amp_open drive 10p
vdrive drive 0 dc 0 ac 0

.control
* Newton can fail at -40 C with the replica loop closed, so the search falls back to 2 ms of transient from
* power-on; the vg check below voids a run that has not settled
optran 0 1 1 1u 2m 0
op
let vg_error = abs(v(vg) - v(vgr))
echo "op: vg and vgr differ by $&vg_error V"
if vg_error > 1e-4
  echo "Error: vg and vgr differ by more than 0.1 mV at the operating point"
end
set wr_singlescale
set wr_vecnames
save v(amp_drive) v(amp) i(vprobe) v(amp_open) v(sum_amp_open)
ac dec 40 10 20g
wrdata loop_voltage.txt v(amp_drive) v(amp) i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 20g
wrdata loop_current.txt v(amp_drive) v(amp) i(vprobe)

* gain-bandwidth: the largest |A| f below the unity-gain frequency of the open-loop copy, which
* carries the network, follower and pad as its load; above it the Miller feedforward flattens |A|
alter iprobe ac = 0
alter vdrive ac = 1
ac dec 40 10 20g
let gain = mag(v(amp_open)/v(sum_amp_open))
let gain_db = db(gain)
meas ac f_unity when gain_db=0 fall=1
let below = real(frequency) lt f_unity
let gbw = vecmax(gain*real(frequency)*below)/1e6
let unity_mhz = f_unity/1e6
echo "gbw_mhz = $&gbw"
echo "opamp_unity_mhz = $&unity_mhz"
.endc
.end
