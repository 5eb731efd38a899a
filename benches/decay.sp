gisanode CSA decay, 0.25 fC
.include ../cells/channel.spice
.include fixture.spice
.param ileak=0 ibias_scale=1 qscale=200n

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 channel
cload out 0 2p

* 0.25 fC in 5 ns
isig in 0 pwl(0 0 2u 0 2.0005u {0.25*qscale} 2.005u {0.25*qscale} 2.0055u 0)

.control
* Newton can fail at -40 C with the replica loop closed, so the search falls back to 2 ms of transient from
* power-on; the vg check below voids a run that has not settled
optran 0 1 1 1u 2m 0
op
let vg_error = abs(v(xch.vg) - v(xch.vgr))
echo "op: vg and vgr differ by $&vg_error V"
if vg_error > 1e-4
  echo "Error: vg and vgr differ by more than 0.1 mV at the operating point"
end
save v(xch.csa_out)
tran 2n 9u 0 5n
set wr_singlescale
set wr_vecnames
wrdata decay.txt v(xch.csa_out)
.endc
.end
