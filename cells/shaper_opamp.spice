.subckt shaper_opamp inp inn out ib vdd vss
* bias diode, 10 uA at 2.5 uA/um and gm/ID 16, the unit finger of every nfet mirror
XM0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, 14 units for 140 uA, vdsat near 0.13 V
XM5 tail ib vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64

* input pair, gm/ID 20 for 1.4 mS at 70 uA, lvt keeps the tail above 0.1 V at 1 V input
XM1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.25 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74
* matched to XM1
XM2 o1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=44 l=0.25 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74

* mirror load at 2.1 uA/um, lvt keeps o1 high at 1.62 V; four fingers of 8.25 um, since three a side cannot
* interleave with XM4 about one centre
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33 l=0.5 nf=4 ad=4.785 as=7.1775 pd=34.16 ps=51.24
* matched to XM3
XM4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33 l=0.5 nf=4 ad=4.785 as=7.1775 pd=34.16 ps=51.24

* second stage, 3 x XM4 at its vsg for 210 uA, p2 well above the loop crossover; its width keeps 65 mV of
* saturation with the output at 1.3 V (1.62 V, 85 C)
XM6 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=99 l=0.5 nf=9 ad=15.95 as=15.95 pd=112.9 ps=112.9
* sink, 21 units for 210 uA, saturated down to 0.25 V
XM7 out ib vss vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=21 ad=12.76 as=12.76 pd=94.38 ps=94.38

* miller capacitor, 0.12 pF: gm1/Cc is 1.9 GHz before overlaps and the cap-high corner
XCC o1 out sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
.ends
