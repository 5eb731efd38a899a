.subckt power_on ibias por porb vdd vss
* current reference for the timer and the supply comparator
XB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
* a narrow XN0 unit, about 0.1 uA from ibias
XB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt diode, so that the reference holds down to a 1 V supply

* supply comparator: lo is high while vdd is below about 1.2 V
XD1 vdd dsn vss sky130_fd_pr__res_high_po w=0.35 l=176
* 218 kOhm; the threshold is a VGS plus about 0.6 V of resistor drop, 0.98 to 1.32 V over the corners and
* crossings; 290 kOhm put it at 1.56 V at ss, 85 C with resistors high, where the window never closed at 1.62 V
XD2 dsn dsn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD3 lo dsn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one twentieth of the resistor current, against the 0.1 uA of XD4
XD4 lo pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer: a few nanoamperes into 2 pF, held at vss while lo is high
XT1 t pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
* a fourteenth of XB2 by width over length, about 8 nA: 2 pF crosses the Schmitt threshold after 200 to 600 us
XCT1 t vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCT2 t vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* two 1 pF units; MIM is linear from 0 V, where a MOS capacitor would leave the first threshold out
XR1 t lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* re-arms the timer within a microsecond of a dip below the comparator's threshold

* Schmitt trigger: w is high from power-on until t passes about two thirds of vdd
XS1 sp t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2 w t sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 w t sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 sn t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1 um gates keep the crowbar current to a few microamperes while t passes slowly
XS5 vdd w sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS6 vss w sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* feedback pair, a few hundred millivolts of hysteresis, so that a slow t gives one clean edge

* window outputs
XI1 porb w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2 porb w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3 por porb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI4 por porb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum inverters; each output drives a few gates of the replica loop's start-up aids
.ends
