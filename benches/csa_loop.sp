csa loop gain by double injection at the amplifier output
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

xamp in drive ib vdd vss csa_amp
xcaps in out sum feedback_caps
xfb in out vgr vg sum vss feedback_array
cdet in vss 0.8p
cwire out vss 30f

* break point
vinject out drive dc 0 ac 0
iinject vss drive dc 0 ac 0

.control
* operating point check
* a step size of 0 deselects the transient fallback, so an operating point that does not converge ends in an error
optran 1 1 1 0 10u 0
op
if abs(v(vg) - v(vgr)) > 1e-4
  echo "Error: vg and vgr differ by more than 0.1 mV after the operating point"
end

alter vinject acmag=1
ac dec 50 1k 10g
let tv = -v(drive) / v(out)
alter vinject acmag=0
alter iinject acmag=1
ac dec 50 1k 10g
let iy = -i(vinject)
let ti = (1 - iy) / iy
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

if loop_db[0] < 0
  echo "pm_deg = 180"
else
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_at_ugf find loop_deg when loop_db=0 fall=1
  let pm_deg = 180 + phase_at_ugf
  let ugf_mhz = ugf / 1e6
  print pm_deg ugf_mhz
end
.endc
.end
