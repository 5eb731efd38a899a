.subckt feedback_array in out vd vgr vg sum vped vss
* unit: native 2.5/12.5, 31 um2 for a threshold sigma near 1.3 mV, IC near 0.01 at 0.7 nA
* In the kit model a weak-inversion unit of nfet_01v8 puts about -1.2 fF/um2 of drain-source
* transcapacitance across Cf, which moves with Vds and bent the gain by 12% at 2 fC for 2/10 units.
* The native device shows about -0.18 fF/um2, and a single device avoids the slow midpoint of a stack.

* end dummies
XD1 vss vss vss vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XD2 vss vss vss vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6

* replica array, 32 units, drains held above out by the replica loop
XA1 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA2 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA3 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA4 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA5 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA6 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA7 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA8 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA9 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA10 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA11 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA12 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA13 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA14 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA15 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA16 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA17 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA18 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA19 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA20 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA21 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA22 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA23 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA24 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA25 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA26 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA27 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA28 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA29 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA30 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA31 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XA32 vd vgr out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6

* pole-zero device M3, 40 units, twenty times M2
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
XP21 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP22 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP23 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP24 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP25 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP26 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP27 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP28 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP29 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP30 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP31 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP32 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP33 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP34 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP35 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP36 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP37 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP38 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP39 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XP40 sum vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6

* feedback resistor M2, two units for a threshold sigma of 1 mV
XM2A in vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6
XM2B in vg out vss sky130_fd_pr__nfet_05v0_nvt w=2.5 l=12.5 ad=1.25 as=1.25 pd=6 ps=6

* pedestal sink, 2 nA out of the input, so that M2 never rests at Vds = 0, where its own capacitance
* across Cf is largest
XPED in vped vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
