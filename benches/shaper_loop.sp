gisanode shaper loop gain at the op-amp output, and the op-amp gain-bandwidth
.include channel_probe.spice
.include fixture.spice
.param ileak=0 ibias_scale=1

vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 in csa_out csa_out sum sum amp_drive amp vg vg vgr vgr channel_probe
cload out 0 2p

vprobe amp amp_drive dc 0 ac 1
iprobe 0 amp_drive dc 0 ac 0

.include probe_op.spice

.control
set wr_singlescale
set wr_vecnames
save v(amp_drive) v(amp) i(vprobe) v(sum) v(xch.vref)
ac dec 40 10 20g
wrdata loop_voltage.txt v(amp_drive) v(amp) i(vprobe)

* op-amp gain with its own network as load: its output over its input difference in the same run
let gain = mag(v(amp_drive) / (v(xch.vref) - v(sum)))
let gain_db = db(gain)
meas ac f_unity when gain_db=0 fall=1
let below = real(frequency) lt f_unity
let gbw = vecmax(gain*real(frequency)*below)/1e6
let unity_mhz = f_unity/1e6
echo "gbw_mhz = $&gbw"
echo "opamp_unity_mhz = $&unity_mhz"

alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 20g
wrdata loop_current.txt v(amp_drive) v(amp) i(vprobe)
.endc
.end
