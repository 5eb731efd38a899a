.subckt feedback_caps in out sum vss
* 4.70 um square MIM, 47.4 fF at tt, and 2.7 fF of drawn plate and exit over out make Cf 50 fF; top
* plate on the quiet node
XCF in out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70

* pole-zero capacitor, k = 20 units to match the 20 M3 units
XC1 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC2 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC3 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC4 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC5 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC6 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC7 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC8 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC9 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC10 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC11 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC12 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC13 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC14 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC15 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC16 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC17 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC18 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC19 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70
XC20 sum out sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70

* ring of dummy units round the array, both plates on vss; vss also holds the shield under in's exit
XD vss vss sky130_fd_pr__cap_mim_m3_1 w=4.70 l=4.70 m=24
.ends
