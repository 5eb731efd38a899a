gisanode pulse response, 0.25 to 2 fC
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


* signal charge, 5 ns pulses 12 us apart
isig in 0 pwl(0 0
+ 5.0000u 0 5.0005u {0.25*qscale} 5.0050u {0.25*qscale} 5.0055u 0
+ 17.0000u 0 17.0005u {0.5*qscale} 17.0050u {0.5*qscale} 17.0055u 0
+ 29.0000u 0 29.0005u {1*qscale} 29.0050u {1*qscale} 29.0055u 0
+ 41.0000u 0 41.0005u {1.5*qscale} 41.0050u {1.5*qscale} 41.0055u 0
+ 53.0000u 0 53.0005u {2*qscale} 53.0050u {2*qscale} 53.0055u 0)

.include channel_op.spice

.control
save v(out) v(xch.amp) i(vsupply) v(vdd_pad)
tran 1n 65u 0 2n
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(out) v(xch.amp) i(vsupply) v(vdd_pad)
.endc
.end
