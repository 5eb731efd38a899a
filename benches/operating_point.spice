* operating point search, shared by every deck of the channel
* Newton alone fails with the CSA, replica and shaper loops all closed, and a transient from power-on takes
* tens of seconds. The control block below holds the array drain on its reference and the array gate on a
* voltage that it searches until the array carries exactly I2, then releases both aids to 1e18 Ohm and solves
* the closed channel from the nodes that the search found. The deck ties raid_gate from aid_gate to its array
* gate, sets its own loop nodes from ns_in to ns_amp, and names them in op_nodes in a control block before this
* file: CSA input, CSA output, array gate, filtered gate, summing node, op-amp output.
.param aid_r=1e18
.param ns_in=0 ns_csa=0 ns_vgr=0 ns_vg=0 ns_sum=0 ns_amp=0
.param ns_out=0 ns_ibias=0 ns_vd=0 ns_vped=0 ns_vref=0 ns_shp=0 ns_ib_csa=0 ns_ib_amp=0 ns_ib_buf=0 ns_por=0
+ ns_porb=0
.param ns_fa=0 ns_fb=0 ns_fc=0 ns_ha=0 ns_hc=0 ns_hs=0 ns_vfd=0 ns_i2ref=0 ns_ref=0 ns_tail=0 ns_sa=0 ns_tw=0
+ ns_tw2=0 ns_pref=0 ns_kick=0 ns_kc=0 ns_k2=0 ns_vraw=0 ns_vrd=0 ns_g1=0 ns_f1=0
vaid_gate aid_gate 0 dc 1
vaid_drain xch.vd aid_drain dc 0
raid_drain aid_drain xch.xbias.ref {aid_r}
.nodeset v(out)={ns_out} v(ibias)={ns_ibias} v(xch.vd)={ns_vd} v(xch.vped)={ns_vped} v(xch.vref)={ns_vref}
+ v(xch.shp)={ns_shp} v(xch.ib_csa)={ns_ib_csa} v(xch.ib_amp)={ns_ib_amp} v(xch.ib_buf)={ns_ib_buf}
+ v(xch.por)={ns_por} v(xch.porb)={ns_porb}
+ v(xch.xbias.fa)={ns_fa} v(xch.xbias.fb)={ns_fb} v(xch.xbias.fc)={ns_fc} v(xch.xbias.ha)={ns_ha}
+ v(xch.xbias.hc)={ns_hc} v(xch.xbias.hs)={ns_hs} v(xch.xbias.vfd)={ns_vfd} v(xch.xbias.i2ref)={ns_i2ref}
+ v(xch.xbias.ref)={ns_ref} v(xch.xbias.tail)={ns_tail} v(xch.xbias.sa)={ns_sa} v(xch.xbias.tw)={ns_tw}
+ v(xch.xbias.tw2)={ns_tw2} v(xch.xbias.pref)={ns_pref} v(xch.xbias.kick)={ns_kick} v(xch.xbias.kc)={ns_kc}
+ v(xch.xbias.k2)={ns_k2} v(xch.xbias.vraw)={ns_vraw} v(xch.xbias.vrd)={ns_vrd} v(xch.xbias.g1)={ns_g1}
+ v(xch.xbias.f1)={ns_f1}

.control
set op_params = ( ns_in ns_csa ns_vgr ns_vg ns_sum ns_amp )
set op_common = ( out ibias xch.vd xch.vped xch.vref xch.shp xch.ib_csa xch.ib_amp xch.ib_buf xch.por xch.porb )
set op_common_params = ( ns_out ns_ibias ns_vd ns_vped ns_vref ns_shp ns_ib_csa ns_ib_amp ns_ib_buf ns_por ns_porb )
set op_bias = ( fa fb fc ha hc hs vfd i2ref ref tail sa tw tw2 pref kick kc k2 vraw vrd g1 f1 )

* bracket, from the CSA input up by 0.45 V
alter raid_gate = 1
alter raid_drain = 1
op
let tmp = v($op_nodes[1])
set low = $&tmp
let tmp = v($op_nodes[1]) + 0.45
set high = $&tmp
alter vaid_gate dc = $low
op
let tmp = i(vaid_drain)
set error_low = $&tmp
alter vaid_gate dc = $high
op
let tmp = i(vaid_drain)
set error_high = $&tmp
if $error_low <= 0
  echo "Error: the operating point search has no bracket, $error_low A at $low V"
end
if $error_high >= 0
  echo "Error: the operating point search has no bracket, $error_high A at $high V"
end

* bisection to 14 mV, then false position with the Illinois step; the drain error is I2 less the array current
set side = 0
set count = 0
while $count < 16
  if $count < 5
    let tmp = ($low + $high) / 2
  else
    let tmp = ($low * $error_high - $high * $error_low) / ($error_high - $error_low)
  end
  set gate = $&tmp
  alter vaid_gate dc = $gate
  op
  let tmp = i(vaid_drain)
  set error = $&tmp
  if $error > 0
    set low = $gate
    set error_low = $error
    if $side = -1
      let tmp = $error_high / 2
      set error_high = $&tmp
    end
    set side = -1
  else
    set high = $gate
    set error_high = $error
    if $side = 1
      let tmp = $error_low / 2
      set error_low = $&tmp
    end
    set side = 1
  end
  let tmp = $high - $low
  if tmp < 2e-4
    break
  end
  let tmp = $count + 1
  set count = $&tmp
end
echo "op: the search ends at $gate V on the array gate with $error A of drain error"

* found nodes as nodesets, then the closed channel
set index = 1
foreach node $op_nodes
  let tmp = v($node)
  set name = $op_params[$index]
  alterparam $name = $&tmp
  let tmp = $index + 1
  set index = $&tmp
end
set index = 1
foreach node $op_common
  let tmp = v($node)
  set name = $op_common_params[$index]
  alterparam $name = $&tmp
  let tmp = $index + 1
  set index = $&tmp
end
foreach node $op_bias
  let tmp = v(xch.xbias.$node)
  alterparam ns_$node = $&tmp
end
reset
op
let vg_error = abs(v($op_nodes[4]) - v($op_nodes[3]))
let gate_error = abs(v($op_nodes[3]) - $gate)
echo "op: vg and vgr differ by $&vg_error V, and vgr lies $&gate_error V from the search"
if vg_error > 1e-4
  echo "Error: vg and vgr differ by more than 0.1 mV at the operating point"
end
if gate_error > 2e-3
  echo "Error: the closed channel settled more than 2 mV from the search, so its operating point is not Newton's"
end
.endc
