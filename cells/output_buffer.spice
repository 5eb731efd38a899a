.subckt output_buffer in out ib vdd vss
* bias diode, 10 uA at 2.5 uA/um and gm/ID 16
XM0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink, 15 units for 150 uA, vdsat near 0.13 V
XM2 out ib vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64

* follower, lvt at about 1 uA/um so that out rests near 0.45 V with body effect
XM1 drain in out vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
XM3_1 vdd cascode drain vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM3_2 vdd cascode drain vss sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* native drain cascode, gds/gm near 0.05 at 0.9 um, in two instances for the model's width range; it holds
* XM1's drain near 1.1 V, so XM1 keeps most of its vds and the supply reaches out at about gds/gm squared

* cascode gate, two diodes at 1.25 uA
XM4 mirror ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6 cascode mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long, so that the stack current and with it the cascode gate hardly move with vdd
XM7 cascode cascode stack vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 stack stack vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
