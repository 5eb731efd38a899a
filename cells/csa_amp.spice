.subckt csa_amp in out ib vdd vss
* input device and its cascode
* 600/0.15: lowest ENC at 1 mA in design/results/input_sweep.csv (run 2026-12-23 04:15, schematic), gm/ID 18 for 18 mS
XM1 d1 in vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=87 as=89.9 pd=617.4 ps=638
* lvt 400/0.25 at 2.5 uA/um: gm/ID 20, gm/gds 45, lifts the folding node 45 times above M1's 1 kOhm
XM1C fold vc1 d1 vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.25 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2

* folding source and cascode
* 528/2 at 1.1 mA: gm/ID 5.5 keeps its channel noise about a quarter of M1's, gm/gds 160, and its vsg
* leaves MN3 in saturation at 1.62 V and 85 C
XMP1 fold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=528 l=2 nf=22 ad=76.56 as=83.52 pd=534.38 ps=582.96
* lvt 160/0.75 at 0.1 mA: gm/ID 13, gm/gds 38; lvt leaves MP1 0.4 V at 1.62 V
XMP2 out vbpc fold vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.75 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9

* cascoded sink
* 40/0.5 at 0.1 mA: gm/ID 16, gm/gds 65
XMN2 out vbnc sink vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 70/2, ten times MN0 for 0.1 mA: gm/ID 12.5, vdsat 0.14 V
XMN1 sink vbn vss vss sky130_fd_pr__nfet_01v8 w=70 l=2 nf=20 ad=10.15 as=11.17 pd=75.8 ps=83.38

* reference and sink gate filter
* 4/0.5: MN2's density at 10 uA, holds MN0 at the sink's drain voltage
XMN0C ib vbnc n0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 7/2: two fingers of MN1 at 10 uA
XMN0 n0 ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16
* 0.5/20 in triode: 450 kOhm
XRN ib vdd vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lvt 40/20: 6.7 pF, 50 kHz with XRN
XCN vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* source bias and its filter
* 7/2: MN0's copy, 10 uA
XMN3 vbpd vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16
* lvt 16/0.75: MP2's density at 10 uA, holds MP0 at MP1's drain voltage
XMP0C vbpd vbpc p0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.75 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 4.56/2: 1/110 of MP1, scaled with it from the 3.8 um that matched the 20 um fingers
XMP0 p0 vbpd vdd vdd sky130_fd_pr__pfet_01v8 w=4.56 l=2 ad=1.3224 as=1.3224 pd=9.7 ps=9.7
* 0.5/20 in triode: 250 kOhm
XRP vbpd vdd vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 80/20: 13 pF, 50 kHz with XRP, because MP0 and MN3 noise is multiplied by 110
XCP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=20 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7

* pmos cascode bias
* 3.5/2: half of MN0, 5 uA
XMN4 vbpcd vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
* lvt 1.25/4: vsg 1.24 V, 0.67 V more than MP2 for MP1's drain, low enough for MN4's drain at 1.62 V and 85 C
XMP4 vbpcd vbpcd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=4 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* 0.5/20 in triode: 330 kOhm
XRC vbpcd vdd vbpc vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lvt 35/20 to vss and lvt 9/20 to vdd: 6.6 pF, 73 kHz with XRC. The split lets the fold follow about a third
* of any supply ripple above 100 kHz, where the currents through MP1's and M1C's output conductances cancel;
* with the whole filter on either rail the CSA output moves 6 to 25 dB more at 1 MHz
XCC vss vbpc vss vss sky130_fd_pr__nfet_01v8_lvt w=35 l=20 nf=2 ad=5.075 as=10.15 pd=35.58 ps=71.16
XCCP vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=20 ad=2.61 as=2.61 pd=18.58 ps=18.58

* nmos cascode bias
* 2.4/2: 1/220 of MP1, 5 uA
XMP3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
* 1/4: vgs 1.03 V puts MN1's drain 0.27 V up
XMN5 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input cascode bias
* 2.4/2: 1/220 of MP1, 5 uA
XMP5 vc1d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
* lvt 20/1 at 0.25 uA/um: vgs 80 mV below M1C's, so that MP5 keeps 0.1 V at ss_cold
XMNA vc1d vc1d x1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 40/2 at 0.12 uA/um: vgs tracks M1's, 80 um2 keeps its flicker noise off M1's drain
XMNB x1 x1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* lvt 0.5/20 in triode, gate at vss: its well sits on vdd, 0.6 to 0.9 V above its source, and a regular pfet kept
* only 13 mV of overdrive at ff_hot (70 MOhm); the lvt device keeps 0.5 to 0.6 V over the corners, about 2 MOhm
XRV vc1d vss vc1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 40/20: 6.7 pF, 11 kHz with XRV; M1's gds turns noise on vc1 into drain current
XCV vss vc1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
.ends
