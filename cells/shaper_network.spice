.subckt shaper_network sum amp shp vss
* shaping values: C2 is one unit, C3 two, each RT four segments
.param c_unit=5.7 rt_seg=61.68 ro_len=37.06 co_unit=11.03
* the drawn network adds 2 fF across C2 and 8 fF on mid, so the unit and RT are sized for 100 mV/fC and 50 ns on
* its extraction at tt; Ro follows RT to keep Ro Co at 1.5 tau0

* RT from amp to mid, 0.35 um high-po, 62 kOhm a segment
XRA1 amp ra1 vss sky130_fd_pr__res_high_po w=0.35 l={rt_seg}
XRA2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.35 l={rt_seg}
XRA3 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.35 l={rt_seg}
XRA4 ra3 mid vss sky130_fd_pr__res_high_po w=0.35 l={rt_seg}
* RT from mid to sum, same segments
XRB1 mid rb1 vss sky130_fd_pr__res_high_po w=0.35 l={rt_seg}
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l={rt_seg}
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l={rt_seg}
XRB4 rb3 sum vss sky130_fd_pr__res_high_po w=0.35 l={rt_seg}

* C2 bridge, one 68 fF unit sets the gain, top plate on sum
XC2 sum amp sky130_fd_pr__cap_mim_m3_1 w={c_unit} l={c_unit}
* C3, two units for Q = 0.707
XC3A mid vss sky130_fd_pr__cap_mim_m3_1 w={c_unit} l={c_unit}
XC3B mid vss sky130_fd_pr__cap_mim_m3_1 w={c_unit} l={c_unit}

* Ro, 38 kOhm
* Ro Co is set to 1.5 tau0 rather than 1.4 because it lowers the undershoot of the
* stand-in pulse from 1.2% to 0.2% (design/shaper_pulse.sp at tt, schematic)
XRO amp shp vss sky130_fd_pr__res_high_po w=0.35 l={ro_len}
* Co, four 250 fF units, large against the follower gate
XCO1 shp vss sky130_fd_pr__cap_mim_m3_1 w={co_unit} l={co_unit}
XCO2 shp vss sky130_fd_pr__cap_mim_m3_1 w={co_unit} l={co_unit}
XCO3 shp vss sky130_fd_pr__cap_mim_m3_1 w={co_unit} l={co_unit}
XCO4 shp vss sky130_fd_pr__cap_mim_m3_1 w={co_unit} l={co_unit}
.ends
