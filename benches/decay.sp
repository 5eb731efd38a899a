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
isig in 0 pwl(0 0 1.2u 0 1.2005u {0.25*qscale} 1.205u {0.25*qscale} 1.2055u 0)

.include channel_op.spice

.control
save v(xch.csa_out)
* 1 us of baseline before the charge, and 4.8 us after it, where a 3 us decay still crosses 22%; a 20 ns
* step moves tau by under 0.01% against 5 ns
tran 2n 6u 0 20n
set wr_singlescale
set wr_vecnames
wrdata decay.txt v(xch.csa_out)
.endc
.end
