gisanode brown-out, the supply dipped for 50 us
.include ../cells/channel.spice
.include ../benches/fixture.spice
.param ileak=0 ibias_scale=1 dip=1.1 edge=2u hold=50u

* supply, down to {dip} from 10 us for {hold} with {edge} edges
* The source is plain dc for the operating point; the dip is set on it just before the transient. The bias
* current is held through the dip, so that the figures are the channel's own recovery.
vsupply vdd_pad 0 dc {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 channel
cload out 0 2p

.csparam vdd_dc = {vdd}
.csparam dip_start = 10u
.csparam dip_level = {dip}
.csparam edge_time = {edge}
.csparam hold_time = {hold}

.include ../benches/channel_op.spice

.control

let dip_end = dip_start + 2 * edge_time + hold_time
let tstop = dip_end + 1.5m
let supply_dip = vector(10)
let supply_dip[0] = 0
let supply_dip[1] = vdd_dc
let supply_dip[2] = dip_start
let supply_dip[3] = vdd_dc
let supply_dip[4] = dip_start + edge_time
let supply_dip[5] = dip_level
let supply_dip[6] = dip_end - edge_time
let supply_dip[7] = dip_level
let supply_dip[8] = dip_end
let supply_dip[9] = vdd_dc
alter @vsupply[pwl] = supply_dip
save v(out) v(xch.csa_out) v(xch.vg) v(xch.por) v(vdd)
tran 0.5u $&tstop 0 0.5u
let dip_from = 0*time + dip_start
let dip_to = 0*time + dip_start + 2 * edge_time + hold_time
set wr_singlescale
set wr_vecnames
wrdata brownout.txt v(out) v(xch.csa_out) v(xch.vg) v(xch.por) v(vdd) dip_from dip_to
.endc
.end
