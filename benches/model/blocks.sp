gisanode model blocks, front end and shaper split at the summing node
.include model_probe.spice
.include ../fixture.spice
.param ileak=1n ibias_scale=1 qscale=200n

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode
xch in out ibias vdd 0 csa_out sum_fe sum amp vg vgr model_probe
cload out 0 2p

* front end into a summing node held at vref; vhold reads the pole-zero current
ehold hold 0 xch.vref 0 1
vhold sum_fe hold 0

* the shaper's summing node carries a copy of C1, whose bottom plates sit on the quiet csa_out in the channel
xc1 0 0 sum 0 feedback_caps

* leakage shot noise, as in the noise bench
rshot 0 shot {2*1.380649e-23*300.15/(1.602176634e-19*max(ileak, 1e-18))} tc1={1/300.15}
vshot shot 0 0
fshot in 0 vshot 1

* 0.25 fC into the front end, small against UT on Cf, and 20 fC into the shaper, both in 5 ns at 2 us
isig in 0 dc 0 ac 1 pwl(0 0 2u 0 2.0005u {0.25*qscale} 2.005u {0.25*qscale} 2.0055u 0)
ishp 0 sum dc 0 ac 1 pwl(0 0 2u 0 2.0005u {20*qscale} 2.005u {20*qscale} 2.0055u 0)

.include ../probe_op.spice
* ngspice's noise analysis runs on Sparse 1.3 only
.option sparse

.control
set wr_singlescale
set wr_vecnames

* input noise of the front end at two detector capacitances
noise v(csa_out) isig dec 20 1k 1g
setplot previous
wrdata front_noise.txt inoise_spectrum
setplot const
alter c.xanode.cdet = 1.2p
noise v(csa_out) isig dec 20 1k 1g
setplot previous
wrdata front_noise_wide.txt inoise_spectrum
setplot const
alter c.xanode.cdet = 0.8p

* own noise of the shaper and follower
noise v(out) ishp dec 20 1k 1g
setplot previous
wrdata shaper_noise.txt onoise_spectrum
setplot const

* shaper transfer from a current into its summing node
ac dec 20 1k 10g
let sum_re = real(v(sum))
let sum_im = imag(v(sum))
let amp_re = real(v(amp))
let amp_im = imag(v(amp))
let shp_re = real(v(xch.shp))
let shp_im = imag(v(xch.shp))
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata shaper_ac.txt sum_re sum_im amp_re amp_im shp_re shp_im out_re out_im

* 0.25 fC into the front end, 20 fC into the shaper
save v(csa_out) i(vhold) v(amp) v(xch.shp) v(out)
tran 1n 10u 0 1n
wrdata blocks_tran.txt v(csa_out) i(vhold) v(amp) v(xch.shp) v(out)
.endc
.end
