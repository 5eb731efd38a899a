.subckt power_on ibias por porb vdd vss
* current reference for the timer, its threshold and the supply comparator
XB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
* one XN0 unit, 0.42 uA at 27 C and PTAT like ibias
XB2_1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2_2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2_3 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2_4 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* four lvt units at about 0.1 uA each, so that the reference holds down to a 1 V supply; every copy below is
* made of the same unit

* supply comparator: lo is high while vdd is below about 1.2 V
XD1 vdd dsn vss sky130_fd_pr__res_high_po w=0.35 l=176
* 218 kOhm; the threshold is a VGS plus about 0.6 V of resistor drop, 0.98 to 1.32 V over the corners and
* crossings; 290 kOhm put it at 1.56 V at ss, 85 C with resistors high, where the window never closed at 1.62 V
XD2 dsn dsn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD3 lo dsn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one twentieth of the resistor current, against the 0.1 uA of XD4
XD4 lo pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer threshold, a PTAT current into a resistor
XTH_1 threshold pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH_2 threshold pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH_3 threshold pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH_4 threshold pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH_5 threshold pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH_6 threshold pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH_7 threshold pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTH_8 threshold pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRT threshold vss vss sky130_fd_pr__res_high_po w=0.35 l=435
* eight units into 540 kOhm, about 0.41 V at 27 C. The timer current is PTAT too, so the window goes as R C
* and neither follows the temperature nor the supply.

* timer: ten units in series charge the capacitor, held at vss while lo is high
XT1 t pb timer_1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 timer_1 pb timer_2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3 timer_2 pb timer_3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4 timer_3 pb timer_4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5 timer_4 pb timer_5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6 timer_5 pb timer_6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT7 timer_6 pb timer_7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT8 timer_7 pb timer_8 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT9 timer_8 pb timer_9 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT10 timer_9 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 10 nA, a tenth of a unit
XCT1 vss t vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCT2 vss t vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCT3 vss t vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCT4 vss t vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCT5 vss t vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCT6 vss t vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCT7 vss t vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCT8 vss t vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCT9 vss t vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCT10 vss t vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCT11 vss t vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCT12 vss t vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pfet in accumulation with its well on vss, 1200 um2 for about 9 pF above 0.4 V. Its oxide moves by 4% over
* the process, while the MIM capacitor moves by 15% together with the resistor and would bring the spread of
* the window close to the factor of 2 that 200 to 400 us allows.
XR1 t lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* re-arms the timer within a microsecond of a dip below the comparator's threshold

* comparator: comparator_out rises when t passes the threshold
XCS comparator_tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA comparator_mirror t comparator_tail comparator_tail sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB comparator_out threshold comparator_tail comparator_tail sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regular threshold, so that the pair's drains keep room above the nfet mirror at a 0.25 V input and -40 C
XCM1 comparator_mirror comparator_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM2 comparator_out comparator_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2 comparator_out lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* holds the comparator's output low while the supply is too low for the comparator

* Schmitt trigger: w is high from power-on until the comparator trips
XS1 sp comparator_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2 w comparator_out sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 w comparator_out sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 sn comparator_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS5 vdd w sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS6 vss w sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* feedback pair, a few hundred millivolts of hysteresis, so that the edge is clean

* window outputs
XI1 porb w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2 porb w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3 por porb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI4 por porb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum inverters; each output drives a few gates of the replica loop's start-up aids
.ends
