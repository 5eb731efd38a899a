csa open-loop gain with the feedback and pole-zero loads
.include ../cells/csa_amp.spice
.include ../cells/feedback_caps.spice
.include ../cells/feedback_array.spice

.param vdd=1.8
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* bias
bib vdd ib i={10u*(temper+273.15)/300.15}
bi2 vdd vgr i={45n*(temper+273.15)/300.15}
rvg vgr vg 1g
vsum sum vss 1.0

xamp gate out ib vdd vss csa_amp
xcaps in out sum feedback_caps
xfb in out vgr vg sum vss feedback_array
cdet in vss 0.8p
cwire out vss 30f

* loop closed for dc through the inductor, signal through the capacitor
lbreak in gate 1g
cdrive gate drive 1
vdrive drive vss dc 0 ac 1

.control
* operating point check
* a step size of 0 deselects the transient fallback, so an operating point that does not converge ends in an error
optran 1 1 1 0 10u 0
op
if abs(v(vg) - v(vgr)) > 1e-4
  echo "Error: vg and vgr differ by more than 0.1 mV after the operating point"
end
let in_v = v(in)
let out_v = v(out)
let idd_ma = -i(vsupply) * 1e3
print in_v out_v idd_ma
ac dec 10 100 1g
meas ac gain_db find vdb(out) at=1e3
meas ac ugf_open when vdb(out)=0
let ugf_open_mhz = ugf_open / 1e6
print ugf_open_mhz
.endc
.end
