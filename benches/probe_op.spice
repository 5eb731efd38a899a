* operating point of a loop deck on channel_probe, whose loop nodes carry the names below at the top; each split
* net keeps its plain name on the side that loads it
xaid_gate aid_gate vgr aid_inductor
.control
set op_nodes = ( in vgr vg )
.endc
.include operating_point.spice
