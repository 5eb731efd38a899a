operating-point margins of a few known SKY130 devices
.subckt bias d vdd
XM1 d d 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
ibias vdd d 10u
.ends
.subckt stage in out vdd
* input nfet and pfet load, both saturated; a nested diode-connected bias
XIN out in 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
XLOAD out pg vdd vdd sky130_fd_pr__pfet_01v8 W = 4 L = 0.5
vpg pg 0 0.9
XBIAS nb vdd bias
.ends
vsupply vdd 0 1.8
vin in 0 0.7
vout out 0 0.9
xch in out vdd stage
* switches in triode: 20 mV across each
vsn sn 0 0.02
XSW sn vdd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
vsp sp 0 1.78
XPSW sp 0 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
* an nfet whose drain sits below its source
vrs rs 0 0.3
XREV 0 vdd rs 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5
