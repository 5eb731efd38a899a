ideal charge amplifier and CR-RC4 shaper of known gain, peaking and decay
.subckt ch in out vdd
* charge amplifier: 1 pF with 1 Meg, 1 mV/fC decaying with 1 us
ccsa in 0 1p
rcsa in 0 1Meg
ebuf0 b0 0 in 0 1
* pole-zero network: 1 Meg across 1 pF cancels the 1 us decay, 12.5 k to ground sets the differentiator
cpz b0 pz 1p
rpz b0 pz 1Meg
rd pz 0 12.5k
ebuf1 b1 0 pz 0 1
r1 b1 n1 12.5k
c1 n1 0 1p
ebuf2 b2 0 n1 0 1
r2 b2 n2 12.5k
c2 n2 0 1p
ebuf3 b3 0 n2 0 1
r3 b3 n3 12.5k
c3 n3 0 1p
ebuf4 b4 0 n3 0 1
r4 b4 n4 12.5k
c4 n4 0 1p
* 528 brings the shaped peak to about 100 mV/fC; the op-amp node swings three times the output
eamp amp 0 vol='0.9 - 3 * 528 * v(n4)'
eout out 0 vol='0.5 - 528 * v(n4)'
rload vdd 0 1.8k
.ends
vsupply vdd 0 1.8
iq 0 in dc 0 ac 1 pwl(0 0 20u 0 20.0001u 50n 20.0049u 50n 20.005u 0
+ 32u 0 32.0001u 100n 32.0049u 100n 32.005u 0
+ 44u 0 44.0001u 200n 44.0049u 200n 44.005u 0
+ 56u 0 56.0001u 300n 56.0049u 300n 56.005u 0
+ 68u 0 68.0001u 400n 68.0049u 400n 68.005u 0)
xch in out vdd ch
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 80u 0 1n
wrdata pulse.txt v(out) v(xch.amp) i(vsupply) v(vdd) v(in)
noise v(out) iq dec 50 1e2 1e11
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
