shaper loop gain and op-amp gain-bandwidth
.include ../cells/shaper_opamp.spice
.include ../cells/shaper_network.spice
.include ../cells/output_buffer.spice
.include ../cells/feedback_caps.spice
.include ../cells/feedback_array.spice

* supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1
vground vss 0 0

* bias
bamp vdd ib_amp i=10u*(temper+273.15)/300.15
bbuf vdd ib_buf i=10u*(temper+273.15)/300.15
vref vref 0 1.0
bgate vdd vgr i=45n*(temper+273.15)/300.15
rgate vgr vg 1g
bamp_ol vdd ib_amp_ol i=10u*(temper+273.15)/300.15
bbuf_ol vdd ib_buf_ol i=10u*(temper+273.15)/300.15
bgate_ol vdd vgr_ol i=45n*(temper+273.15)/300.15
rgate_ol vgr_ol vg_ol 1g

* csa stand-in, input and output held at its resting level
vcsa csa_out 0 0.45
vdet in 0 0.45

* closed loop, broken at the op-amp output for the probe
xamp vref sum amp_drive ib_amp vdd_amp vss shaper_opamp
vamp_supply vdd vdd_amp 0
vprobe amp amp_drive dc 0 ac 1
iprobe 0 amp dc 0 ac 0
xnet sum amp shp vss shaper_network
xbuf shp out ib_buf vdd_buf vss output_buffer
vbuf_supply vdd vdd_buf 0
cpad out 0 2p
xcaps in csa_out sum feedback_caps
xfb in csa_out vgr vg sum vss feedback_array
cwire_sum sum 0 20f
cwire_amp amp 0 15f

* open-loop copy, closed for DC only through lopen
xamp_ol vref inn_ol amp_ol ib_amp_ol vdd vss shaper_opamp
lopen sum_ol inn_ol 1g
cdrive drive inn_ol 1
vdrive drive 0 dc 0 ac 0
xnet_ol sum_ol amp_ol shp_ol vss shaper_network
xbuf_ol shp_ol out_ol ib_buf_ol vdd vss output_buffer
cpad_ol out_ol 0 2p
xcaps_ol in csa_out sum_ol feedback_caps
xfb_ol in csa_out vgr_ol vg_ol sum_ol vss feedback_array
cwire_sum_ol sum_ol 0 20f
cwire_amp_ol amp_ol 0 15f

.control
set num_threads=1
op
echo "amp_dc_v = $&v(amp)"
echo "out_dc_v = $&v(out)"
let opamp_ua = i(vamp_supply)*1e6
let buffer_ua = i(vbuf_supply)*1e6
echo "opamp_ua = $&opamp_ua"
echo "buffer_ua = $&buffer_ua"

* tian: voltage injection, then current injection
ac dec 20 10 20g
let v_volt = v(amp)
let i_volt = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 20g
let v_curr = v(amp)
let i_curr = i(vprobe)
let loop = -1/(1-1/(2*(ac1.i_volt*v_curr-ac1.v_volt*i_curr)+ac1.v_volt+i_curr))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let cross_mhz = 0
let pm = 180
if vecmax(loop_db) > 0
  meas ac f_cross when loop_db=0 fall=1
  meas ac phase_cross find loop_deg at=f_cross
  let pm = 180 + phase_cross
  let cross_mhz = f_cross/1e6
end
echo "pm_deg = $&pm"
echo "loop_cross_mhz = $&cross_mhz"

* gain-bandwidth: the largest |A|*f below the unity-gain frequency of the open-loop copy,
* which carries the network, follower and pad as its load; above it the miller
* feedforward flattens |A| and the product means nothing
alter iprobe acmag=0
alter vdrive acmag=1
ac dec 20 10 20g
let gain = mag(v(amp_ol)/v(inn_ol))
let gain_db = db(gain)
meas ac f_unity when gain_db=0 fall=1
let below = real(frequency) lt f_unity
let gbw = vecmax(gain*real(frequency)*below)/1e6
let a0_db = gain_db[0]
let ugf = f_unity/1e6
echo "gbw_mhz = $&gbw"
echo "ugf_mhz = $&ugf"
echo "a0_db = $&a0_db"
.endc
.end
