gisanode supply step, 100 mV on vdd between two 1 fC charges
.include ../cells/channel.spice
.include ../benches/fixture.spice
.param ileak=0 ibias_scale=1 qscale=200n step=0.1 rise=300n

* supply, stepped at 15 us
* The source is plain dc for the operating point; the step is set on it just before the transient.
vsupply vdd_pad 0 dc {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 channel
cload out 0 2p

* 1 fC at 5 us, and 40 us after the step
isig in 0 pwl(0 0
+ 5.0000u 0 5.0005u {qscale} 5.0050u {qscale} 5.0055u 0
+ 55.0000u 0 55.0005u {qscale} 55.0050u {qscale} 55.0055u 0)

.csparam vdd_dc = {vdd}
.csparam step_size = {step}
.csparam rise_time = {rise}

.include ../benches/channel_op.spice

.control

let supply_step = vector(6)
let supply_step[0] = 0
let supply_step[1] = vdd_dc
let supply_step[2] = 15u
let supply_step[3] = vdd_dc
let supply_step[4] = 15u + rise_time
let supply_step[5] = vdd_dc + step_size
alter @vsupply[pwl] = supply_step
save v(out) v(xch.csa_out) v(xch.vg) v(vdd)
tran 1n 57u 0 2n
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt v(out) v(xch.csa_out) v(xch.vg) v(vdd)
.endc
.end
