.subckt output_buffer in out ib vdd vss
* bias diode, 10 uA at 2.5 uA/um and gm/ID 16
XM0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink, 15 units for 150 uA, vdsat near 0.13 V
XM2 out ib vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64

* follower, lvt at about 1 uA/um so that out rests near 0.45 V with body effect
XM1 vdd in out vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
.ends
