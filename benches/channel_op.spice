* operating point of a deck that instantiates the channel as xch, with in and out at the top
xaid_gate aid_gate xch.vgr aid_inductor
.control
set op_nodes = ( in xch.vgr xch.vg )
.endc
.include operating_point.spice
