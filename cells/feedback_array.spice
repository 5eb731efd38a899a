.subckt feedback_array in out vgr vg sum vss
* unit: native 2.5/12.5, 31 um2 for a threshold sigma near 1 mV, IC near 0.01 at 1.3 nA
* In the kit model a weak-inversion unit of nfet_01v8 puts about -1.2 fF/um2 of drain-source
* transcapacitance across Cf, which moves with Vds and bent the gain by 12% at 2 fC for 2/10 units.
* The native device shows about 0.15 fF/um2, and a single device avoids the slow midpoint of a stack.
* one row: dummy, 16 array, 10 M3, M2, 10 M3, 16 array, dummy
XD1 vss vss vss vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA1 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA2 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA3 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA4 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA5 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA6 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA7 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA8 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA9 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA10 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA11 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA12 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA13 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA14 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA15 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA16 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP1 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP2 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP3 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP4 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP5 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP6 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP7 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP8 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP9 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP10 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6

* feedback resistor
XM2 in vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6

XP11 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP12 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP13 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP14 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP15 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP16 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP17 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP18 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP19 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP20 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA17 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA18 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA19 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA20 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA21 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA22 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA23 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA24 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA25 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA26 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA27 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA28 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA29 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA30 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA31 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA32 vgr vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XD2 vss vss vss vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
.ends
