gisanode start-up from a supply ramp
.include ../cells/channel.spice
.include fixture.spice
.param ileak=0 ibias_scale=1 ramp=10u

* supply and bias, ramped together from zero in {ramp}
* The sources are plain dc for the operating point, so that it is the settled point that the ramp is judged
* against; the ramps are set on the same sources just before the transient.
vsupply vdd_pad 0 dc {vdd}
rsupply vdd_pad vdd 0.5
vramp ramp 0 dc 1
bbias 0 ibias i=10u*(temper+273.15)/300.15*ibias_scale*v(ramp)
rbias ibias 0 100meg

xanode in 0 anode
xch in out ibias vdd 0 channel
cload out 0 2p

* the ramp and the supply for the control block
.csparam ramp_time = {ramp}
.csparam vdd_final = {vdd}

.include channel_op.spice

.control
* the operating point that each node must settle to; set variables outlive the plots of later analyses
let tmp = v(xch.csa_out)
set csa_op = $&tmp
let tmp = v(xch.vg)
set vg_op = $&tmp
let tmp = v(xch.vgr)
set vgr_op = $&tmp
let tmp = v(xch.xcsa.vc1)
set vc1_op = $&tmp
let tmp = v(xch.xcsa.vbn)
set vbn_op = $&tmp
let tmp = v(xch.xcsa.vbp)
set vbp_op = $&tmp
let tmp = v(xch.xcsa.vbpc)
set vbpc_op = $&tmp
let tmp = v(xch.vref)
set vref_op = $&tmp
let tmp = v(xch.vped)
set vped_op = $&tmp
let tmp = v(out)
set out_op = $&tmp

let tstop = ramp_time + 2m
* pwl pairs (0, 0) and (ramp, final value) for the supply and the bias
let supply_ramp = vector(4)
let supply_ramp[0] = 0
let supply_ramp[1] = 0
let supply_ramp[2] = ramp_time
let supply_ramp[3] = vdd_final
let bias_ramp = vector(4)
let bias_ramp[0] = 0
let bias_ramp[1] = 0
let bias_ramp[2] = ramp_time
let bias_ramp[3] = 1
* the array gate's aid holds it at 0 V with everything else at power-on, so it carries no current after
alter vaid_gate dc = 0
alter @vsupply[pwl] = supply_ramp
alter @vramp[pwl] = bias_ramp
save v(xch.csa_out) v(xch.vg) v(xch.vgr) v(xch.xcsa.vc1) v(xch.xcsa.vbn) v(xch.xcsa.vbp) v(xch.xcsa.vbpc) v(xch.vref) v(xch.vped) v(out) v(xch.por)
tran 0.5u $&tstop 0 0.5u
let csa_ref = 0*time + $csa_op
let vg_ref = 0*time + $vg_op
let vgr_ref = 0*time + $vgr_op
let vc1_ref = 0*time + $vc1_op
let vbn_ref = 0*time + $vbn_op
let vbp_ref = 0*time + $vbp_op
let vbpc_ref = 0*time + $vbpc_op
let vref_ref = 0*time + $vref_op
let vped_ref = 0*time + $vped_op
let out_ref = 0*time + $out_op
let ramp_end = 0*time + ramp_time
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xch.csa_out) csa_ref v(xch.vg) vg_ref v(xch.vgr) vgr_ref v(xch.xcsa.vc1) vc1_ref v(xch.xcsa.vbn) vbn_ref v(xch.xcsa.vbp) vbp_ref v(xch.xcsa.vbpc) vbpc_ref v(xch.vref) vref_ref v(xch.vped) vped_ref v(out) out_ref v(xch.por) ramp_end
.endc
.end
