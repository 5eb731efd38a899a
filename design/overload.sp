gisanode overload recovery, 1 fC charges after a large one
.include ../cells/channel.spice
.include ../benches/fixture.spice
.param ileak=0 ibias_scale=1 qscale=200n qover=50

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 channel
cload out 0 2p

* 5 ns pulses: 1 fC at 5 us, {qover} fC at 15 us, then 1 fC at 10, 20 and 40 us after it
isig in 0 pwl(0 0
+ 5.0000u 0 5.0005u {qscale} 5.0050u {qscale} 5.0055u 0
+ 15.0000u 0 15.0005u {qover*qscale} 15.0050u {qover*qscale} 15.0055u 0
+ 25.0000u 0 25.0005u {qscale} 25.0050u {qscale} 25.0055u 0
+ 35.0000u 0 35.0005u {qscale} 35.0050u {qscale} 35.0055u 0
+ 55.0000u 0 55.0005u {qscale} 55.0050u {qscale} 55.0055u 0)

.include ../benches/channel_op.spice

.control
save v(out) v(in) v(xch.csa_out) v(xch.vg) v(xch.por) v(vdd)
tran 1n 57u 0 2n
set wr_singlescale
set wr_vecnames
wrdata overload.txt v(out) v(in) v(xch.csa_out) v(xch.vg) v(xch.por) v(vdd)
.endc
.end
