* operating point search, shared by every deck of the channel
* Newton fails with the CSA, replica and shaper loops all closed, and a transient from power-on takes tens of
* seconds. The replica loop is therefore held at its balance for the operating point: one aid ties the array
* drain to its reference, another (placed by the deck) ties the array gate to vaid_gate, and the block below
* searches vaid_gate until the drain aid carries no current, that is until the array carries exactly I2. Each
* aid is a 1e12 H inductor made of a gyrator and a capacitor, which shorts at DC and nowhere else: every later
* analysis starts from this operating point, an ac or noise run sees 6 TOhm or more across the aid at 1 Hz, and
* a transient sees it carry its operating-point current. An inductor element of that size stalls a transient
* on its own time step. The deck names its CSA input, array gate and filtered gate in op_nodes, in a control
* block before this file.
.subckt aid_inductor a b
* 1e12 H: C / g^2 with g = 1 uS and C = 1 F. At 1 nS and 1 uF the gmin that ngspice hangs on x turned the
* short into about 1 MOhm per nA, and the op could settle with vgr 1.2 V off the aid and the CSA at its rail
gport a b x 0 1e-6
gback x 0 a b -1e-6
cstore x 0 1
.ends

* KLU solves the channel's matrix in about 60% of Sparse's time, to the same figures. A gmin factor of 3
* rather than 10: at one slow and cold mismatch sample with 1 nA, a step of the search 28 mV below the balance
* failed in gmin and in source stepping and fell back to ngspice's transient op, whose answer holds the aids
* open; with KLU alone one more sample failed so. Finer gmin steps end both in dynamic gmin stepping
.option klu gminfactor=3

vaid_gate aid_gate 0 dc 1
vaid_drain xch.vd aid_drain dc 0
xaid_drain aid_drain xch.xbias.ref aid_inductor

.control
if $?op_vg_tolerance = 0
  set op_vg_tolerance = 1e-4
end
* The search keeps its numbers as vectors in a plot of its own and reads each operating point from the plot that
* op makes: a number passed through a string keeps six digits, 10 uV on the gate, over which the drain error
* moves by 20 pA at the slow corner with 1 nA of leakage, more than 0.1% of its 5 nA I2
setplot new
set op_state = $curplot

* The bracket runs from the CSA input up by 0.45 V. Bisection takes it to 14 mV, then false position with the
* Illinois step goes on until the drain aid carries under 0.1% of I2; a side's end is used only once an op has
* measured it. The drain error is I2 less the array current, so its largest value seen stands for I2.
* An op that ngspice took from its transient fallback holds the aids open, which a Newton solution never
* does: such an op is set aside and said so in the log, where a check counts it against the fallbacks
op
set op_run = $curplot
setplot $op_state
let void = (abs({$op_run}.v(aid_drain) - {$op_run}.v(xch.xbias.ref)) gt 1e-5) + (abs({$op_run}.v(aid_gate) - {$op_run}.v($op_nodes[2])) gt 1e-5)
if void > 0
  echo "op: set aside an op from ngspice's transient op; only its input voltage is used"
end
let low = {$op_run}.v($op_nodes[1])
let high = low + 0.45
let known_low = 0
let known_high = 0
let error_low = 0
let error_high = 0
let error = 0
let i2 = 0
let side = 0
let count = 0
let nudge = 0
let toward = 0
while count < 24
  let gate = (low + high) / 2
  if count >= 5
    if known_low = 1
      if known_high = 1
        let gate = (low * error_high - high * error_low) / (error_high - error_low)
      end
    end
  end
  * a step whose op was set aside is tried again off the point that failed, by a growing share of the
  * bracket towards each end in turn
  if toward = 1
    let gate = gate + 0.13 * nudge * (high - gate)
  else
    let gate = gate - 0.13 * nudge * (gate - low)
  end
  alter vaid_gate dc = gate
  op
  set op_run = $curplot
  setplot $op_state
  let void = (abs({$op_run}.v(aid_drain) - {$op_run}.v(xch.xbias.ref)) gt 1e-5) + (abs({$op_run}.v(aid_gate) - {$op_run}.v($op_nodes[2])) gt 1e-5)
  if void > 0
    echo "op: set aside an op from ngspice's transient op at $&gate V on the array gate"
    let nudge = nudge + 1
    let toward = 1 - toward
    let count = count + 1
    continue
  end
  let nudge = 0
  let toward = 0
  let error = {$op_run}.i(vaid_drain)
  if error > i2
    let i2 = error
  end
  if abs(error) < 1e-3 * i2
    break
  end
  if error > 0
    let low = gate
    let error_low = error
    let known_low = 1
    if side = -1
      let error_high = error_high / 2
    end
    let side = -1
  else
    let high = gate
    let error_high = error
    let known_high = 1
    if side = 1
      let error_low = error_low / 2
    end
    let side = 1
  end
  let count = count + 1
end
echo "op: the search ends at $&gate V on the array gate after $&count steps, where I2 exceeds the array current by $&error A"
* I2 leaves the search's plot as a string, since the stop below needs only its first digits
set op_i2 = "$&i2"


setplot $op_run
let vg_error = abs(v($op_nodes[3]) - v($op_nodes[2]))
let drain_aid = abs(i(vaid_drain))
let gate_aid = abs(i(vaid_gate))
echo "op: vg and vgr differ by $&vg_error V; the drain aid carries $&drain_aid A and the gate aid $&gate_aid A"
if vg_error > $op_vg_tolerance
  echo "Error: vg and vgr differ by more than $op_vg_tolerance V at the operating point"
end
* The gate aid carries the sense stage's offset current: 5 nA, half its tail, would move the array drain about
* 30 mV off its reference, over which the array's current changes by under 0.5%
if drain_aid > 1e-3 * $op_i2
  echo "Error: the drain aid carries more than 0.1% of I2, so the array does not carry I2"
end
if gate_aid > 5e-9
  echo "Error: the gate aid carries more than 5 nA, so the sense stage is far from its balance"
end
.endc
