gisanode equivalent noise charge
.include ../cells/channel.spice
.include fixture.spice
.param ileak=1n ibias_scale=1 qscale=200n cdet=0.8p

* supply
vsupply vdd_pad 0 {vdd}
rsupply vdd_pad vdd 0.5

xbias ibias 0 bias_source
xanode in 0 anode cdet={cdet}
xch in out ibias vdd 0 channel
cload out 0 2p


* leakage shot noise
* Sources are silent in .noise, so a resistor of 2kT/(q ileak) makes the 2 q ileak density
* and a CCCS copies its current into the anode. The resistor scales with T through tc1, since a value
* written with temper turns it into a noiseless behavioural resistor.
rshot 0 shot {2*1.380649e-23*300.15/(1.602176634e-19*max(ileak, 1e-18))} tc1={1/300.15}
vshot shot 0 0
fshot in 0 vshot 1

* 1 fC in 5 ns
isig in 0 dc 0 ac 1 pwl(0 0 2u 0 2.0005u {qscale} 2.005u {qscale} 2.0055u 0)

.include channel_op.spice
* ngspice's noise analysis runs on Sparse 1.3 only
.option sparse

.control
noise v(out) isig dec 40 10 1g
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum
save v(out)
tran 1n 4u 0 1n
wrdata noise_pulse.txt v(out)
.endc
.end
