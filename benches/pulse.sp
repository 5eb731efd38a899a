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


* signal charge, 5 ns pulses 8 us apart: the baseline is read over the last 1 us before each charge, 7 us and
* seven decay constants after the one before, and the undershoot over the 5 us after the largest peak
isig in 0 pwl(0 0
+ 5.0000u 0 5.0005u {0.25*qscale} 5.0050u {0.25*qscale} 5.0055u 0
+ 13.0000u 0 13.0005u {0.5*qscale} 13.0050u {0.5*qscale} 13.0055u 0
+ 21.0000u 0 21.0005u {1*qscale} 21.0050u {1*qscale} 21.0055u 0
+ 29.0000u 0 29.0005u {1.5*qscale} 29.0050u {1.5*qscale} 29.0055u 0
+ 37.0000u 0 37.0005u {2*qscale} 37.0050u {2*qscale} 37.0055u 0)

.include channel_op.spice

.control
save v(out) v(xch.amp) i(vsupply) v(vdd_pad)
tran 1n 43u 0 2n
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(out) v(xch.amp) i(vsupply) v(vdd_pad)
.endc
.end
