gisanode transfer, 0.1 to 2 fC in 0.1 fC steps
.include ../cells/channel.spice
.include ../benches/fixture.spice
.param ileak=0 ibias_scale=1 qscale=200n

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 channel
cload out 0 2p

* signal charge, 5 ns pulses 8 us apart from 4 us
isig in 0 pwl(0 0
+ 4.0000u 0 4.0005u {0.1*qscale} 4.0050u {0.1*qscale} 4.0055u 0
+ 12.0000u 0 12.0005u {0.2*qscale} 12.0050u {0.2*qscale} 12.0055u 0
+ 20.0000u 0 20.0005u {0.3*qscale} 20.0050u {0.3*qscale} 20.0055u 0
+ 28.0000u 0 28.0005u {0.4*qscale} 28.0050u {0.4*qscale} 28.0055u 0
+ 36.0000u 0 36.0005u {0.5*qscale} 36.0050u {0.5*qscale} 36.0055u 0
+ 44.0000u 0 44.0005u {0.6*qscale} 44.0050u {0.6*qscale} 44.0055u 0
+ 52.0000u 0 52.0005u {0.7*qscale} 52.0050u {0.7*qscale} 52.0055u 0
+ 60.0000u 0 60.0005u {0.8*qscale} 60.0050u {0.8*qscale} 60.0055u 0
+ 68.0000u 0 68.0005u {0.9*qscale} 68.0050u {0.9*qscale} 68.0055u 0
+ 76.0000u 0 76.0005u {1*qscale} 76.0050u {1*qscale} 76.0055u 0
+ 84.0000u 0 84.0005u {1.1*qscale} 84.0050u {1.1*qscale} 84.0055u 0
+ 92.0000u 0 92.0005u {1.2*qscale} 92.0050u {1.2*qscale} 92.0055u 0
+ 100.0000u 0 100.0005u {1.3*qscale} 100.0050u {1.3*qscale} 100.0055u 0
+ 108.0000u 0 108.0005u {1.4*qscale} 108.0050u {1.4*qscale} 108.0055u 0
+ 116.0000u 0 116.0005u {1.5*qscale} 116.0050u {1.5*qscale} 116.0055u 0
+ 124.0000u 0 124.0005u {1.6*qscale} 124.0050u {1.6*qscale} 124.0055u 0
+ 132.0000u 0 132.0005u {1.7*qscale} 132.0050u {1.7*qscale} 132.0055u 0
+ 140.0000u 0 140.0005u {1.8*qscale} 140.0050u {1.8*qscale} 140.0055u 0
+ 148.0000u 0 148.0005u {1.9*qscale} 148.0050u {1.9*qscale} 148.0055u 0
+ 156.0000u 0 156.0005u {2*qscale} 156.0050u {2*qscale} 156.0055u 0)

.include ../benches/channel_op.spice

.control
save v(out) v(xch.amp) i(vsupply) v(vdd_pad)
tran 1n 163u 0 1n
set wr_singlescale
set wr_vecnames
wrdata transfer.txt v(out) v(xch.amp) i(vsupply) v(vdd_pad)
.endc
.end
