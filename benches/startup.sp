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

* a start for Newton near the settled point; the vg check below judges what it finds
.nodeset v(xch.csa_out)=0.7 v(in)=0.7 v(xch.vg)=0.8 v(xch.vgr)=0.8 v(xch.vd)=0.8 v(xch.xcsa.vc1)=1.1

* the ramp and the supply for the control block
.csparam ramp_time = {ramp}
.csparam vdd_final = {vdd}

.control
* Newton can fail at -40 C with the replica loop closed, so the search falls back to 2 ms of transient with the
* supply at its dc value; the vg check below voids a run that has not settled
optran 0 1 1 1u 2m 0
op
let vg_error = abs(v(xch.vg) - v(xch.vgr))
echo "op: vg and vgr differ by $&vg_error V"
if vg_error > 1e-4
  echo "Error: vg and vgr differ by more than 0.1 mV at the operating point"
end
let csa_op = v(xch.csa_out)
let vg_op = v(xch.vg)
let vgr_op = v(xch.vgr)
let vc1_op = v(xch.xcsa.vc1)
let vbn_op = v(xch.xcsa.vbn)
let vbp_op = v(xch.xcsa.vbp)
let vbpc_op = v(xch.xcsa.vbpc)
let vref_op = v(xch.vref)
let vped_op = v(xch.vped)
let out_op = v(out)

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
alter @vsupply[pwl] = supply_ramp
alter @vramp[pwl] = bias_ramp
save v(xch.csa_out) v(xch.vg) v(xch.vgr) v(xch.xcsa.vc1) v(xch.xcsa.vbn) v(xch.xcsa.vbp) v(xch.xcsa.vbpc) v(xch.vref) v(xch.vped) v(out) v(xch.por)
tran 0.5u $&tstop 0 0.5u
let csa_ref = 0*time + op1.csa_op
let vg_ref = 0*time + op1.vg_op
let vgr_ref = 0*time + op1.vgr_op
let vc1_ref = 0*time + op1.vc1_op
let vbn_ref = 0*time + op1.vbn_op
let vbp_ref = 0*time + op1.vbp_op
let vbpc_ref = 0*time + op1.vbpc_op
let vref_ref = 0*time + op1.vref_op
let vped_ref = 0*time + op1.vped_op
let out_ref = 0*time + op1.out_op
let ramp_end = 0*time + ramp_time
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xch.csa_out) csa_ref v(xch.vg) vg_ref v(xch.vgr) vgr_ref v(xch.xcsa.vc1) vc1_ref v(xch.xcsa.vbn) vbn_ref v(xch.xcsa.vbp) vbp_ref v(xch.xcsa.vbpc) vbpc_ref v(xch.vref) vref_ref v(xch.vped) vped_ref v(out) out_ref v(xch.por) ramp_end
.endc
.end
