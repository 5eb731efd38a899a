.subckt feedback_caps in out sum vss
* 4.85 um square MIM is 50 fF at tt; top plate on the quiet node
XCF in out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* pole-zero capacitor, k = 20 units to match the 20 M3 units
XC1 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC4 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC5 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC6 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC7 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC8 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC9 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC10 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC11 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC12 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC13 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC14 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC15 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC16 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC17 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC18 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC19 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC20 sum out sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ring of dummy units round the array, both plates on vss; vss also holds the shield under in's exit
XD vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=24
.ends
