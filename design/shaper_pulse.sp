shaper pulse response to a charge impulse into sum
.include ../cells/shaper_opamp.spice
.include ../cells/shaper_network.spice
.include ../cells/output_buffer.spice
.include ../cells/feedback_caps.spice
.include ../cells/feedback_array.spice

.param charge=2f vref_level=1.0

* supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1
vground vss 0 0

* bias
bamp vdd ib_amp i=10u*(temper+273.15)/300.15
bbuf vdd ib_buf i=10u*(temper+273.15)/300.15
vref vref 0 {vref_level}
bgate vdd vgr i=45n*(temper+273.15)/300.15
rgate vgr vg 1g

* csa stand-in, input and output held at its resting level
vcsa csa_out 0 0.45
vdet in 0 0.45

* k*Q into sum in 5 ns, starting at 20 ns
ipulse 0 sum pulse(0 {20*charge/5n} 20n 0.5n 0.5n 4.5n 10u)

xamp vref sum amp ib_amp vdd vss shaper_opamp
xnet sum amp shp vss shaper_network
xbuf shp out ib_buf vdd vss output_buffer
cpad out 0 2p
xcaps in csa_out sum feedback_caps
xfb in csa_out vgr vg sum vss feedback_array
cwire_sum sum 0 20f
cwire_amp amp 0 15f

.control
set num_threads=1
let charges = vector(5)
let charges[0] = 0.25e-15
let charges[1] = 0.5e-15
let charges[2] = 1e-15
let charges[3] = 1.5e-15
let charges[4] = 2e-15
let peaks = vector(5)
let index = 0
while index < 5
  let q = charges[index]
  alterparam charge = $&q
  reset
  tran 0.1n 1.5u
  meas tran base find v(out) at=19n
  meas tran low min v(out) from=20n to=300n
  meas tran t_low min_at v(out) from=20n to=300n
  meas tran amp_low min v(amp) from=20n to=300n
  meas tran high max v(out) from=t_low to=1.5u
  let peak = base - low
  let peaks[index] = peak
  let peaking = (t_low - 20n)*1e9
  let undershoot = 100*(high - base)/peak
  let q_fc = q*1e15
  let gain = peak*1e3/q_fc
  echo "charge_fc = $&q_fc"
  echo "gain_mv_fc = $&gain"
  echo "peaking_ns = $&peaking"
  echo "opamp_min_v = $&amp_low"
  echo "out_min_v = $&low"
  echo "undershoot_pct = $&undershoot"
  let index = index + 1
end

* integral nonlinearity against the least-squares line, of the 2 fC peak
let n = 5
let sx = n*mean(charges)
let sy = n*mean(peaks)
let sxx = n*mean(charges*charges)
let sxy = n*mean(charges*peaks)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let offset = (sy - slope*sx)/n
let residual = peaks - (slope*charges + offset)
let inl = 100*vecmax(abs(residual))/peaks[4]
echo "inl_pct = $&inl"
.endc
.end
