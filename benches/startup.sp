gisanode start-up from a supply ramp
.include ../cells/channel.spice
.include fixture.spice
.param ileak=0 ibias_scale=1

* supply and bias ramp in 10 us
* The op uses the dc values, so it gives the settled point that the ramp is judged against.
vsupply vdd_pad 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_pad vdd 0.5
vramp ramp 0 dc 1 pwl(0 0 10u 1)
bbias 0 ibias i=10u*(temper+273.15)/300.15*ibias_scale*v(ramp)
rbias ibias 0 100meg

xanode in 0 anode
xch in out ibias vdd 0 channel
cload out 0 2p

.control
* Newton can fail at -40 C with the replica loop closed, so the search falls back to 2 ms of transient from
* power-on; the vg check below voids a run that has not settled
optran 0 1 1 1u 2m 0
op
let vg_error = abs(v(xch.vg) - v(xch.vgr))
if vg_error > 1e-4
  echo "Error: vg and vgr differ by more than 0.1 mV at the operating point"
end
let csa_op = v(xch.csa_out)
let vg_op = v(xch.vg)
save v(xch.csa_out) v(xch.vg)
tran 0.5u 2m 0 0.5u
let csa_ref = 0*time + op1.csa_op
let vg_ref = 0*time + op1.vg_op
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(xch.csa_out) csa_ref v(xch.vg) vg_ref
.endc
.end
