gisanode supply rejection, 10 mV sine on vdd
.include ../cells/channel.spice
.include ../benches/fixture.spice
.param ileak=0 ibias_scale=1 freq=1e5 ripple=10m

* supply, with the sine from 5 us
* The source is plain dc for the operating point; the sine is set on it just before the transient.
vsupply vdd_pad 0 dc {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 channel
cload out 0 2p

.csparam vdd_dc = {vdd}
.csparam ripple_amplitude = {ripple}
.csparam ripple_frequency = {freq}

.include ../benches/channel_op.spice

.control

let supply_sine = vector(4)
let supply_sine[0] = vdd_dc
let supply_sine[1] = ripple_amplitude
let supply_sine[2] = ripple_frequency
let supply_sine[3] = 5u
alter @vsupply[sin] = supply_sine
save v(out) v(xch.csa_out) v(vdd)
tran 5n 65u 0 10n
let ripple_hz = 0*time + ripple_frequency
set wr_singlescale
set wr_vecnames
wrdata supply_ripple.txt v(out) v(xch.csa_out) v(vdd) ripple_hz
.endc
.end
