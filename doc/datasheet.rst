gisanode datasheet
==================

gisanode is a charge-sensitive amplifier and semi-Gaussian shaper for one silicon-drift-detector anode.
The anode charge is integrated on a 50 fF MIM capacitor. The feedback resistor M2 is two weak-inversion
units whose gate follows an array of 32 copies of the same unit carrying I2, with their drains held
140 mV above the CSA output by a small sense loop, so the resistance is 16 UT / I2 whatever the
threshold. Forty more units (M3) and twenty capacitor units (C1) form the pole-zero network, which turns
the CSA output into a current impulse of about 19 times the input charge into the shaper's summing node.
A two-stage op-amp with a bridged-T feedback (Q = 0.707) and a real pole Ro Co shapes it, and an NMOS
follower drives the pad. The output is a negative-going pulse of 95 mV/fC that peaks 51 ns after the
charge at tt.

The channel has no logic. Bias, gain and shaping are fixed, and there is no register, clock or sequencer,
so no logic bench, digital flow or logic fault applies to it.

csa_amp and feedback_array are simulated from their capacitance extraction (Magic) and the other blocks
from the schematic with junction areas and estimated wire loads. Each figure names the run that made it.
"Sign-off run" is one whole ``signoff run signoff/gisanode.toml`` on revision 7415a0b (2026-12-24), run in
the working folder; where a figure comes from the earlier sign-off run on b64fd99 it says so. "Margins
run" is ``make margins`` (schematic of
every block), and the records in doc/results name their own runs.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - anode; rests at the input device's gate voltage (0.58 to 0.71 V over the corners, margins run of the
       first landing, revision 45896ed; not read again since)
   * - out
     - output
     - negative-going pulse, 95 mV/fC at tt (sign-off run), into 2 pF; rests at 0.505 V at tt, 0.420 V at
       ss_cold and 0.554 V at ff_hot, at 0 and 1 nA alike (the mean over the 4.5 us before the first charge
       of the pulse bench, which starts from the operating point: ``signoff sim signoff/gisanode.toml pulse``
       on ba972bd, the six drawn blocks extracted); not read at the crossing corners on this revision
   * - ibias
     - input
     - 10 uA at 27 C, proportional to absolute temperature, sourced into the pin; the pin sits at 0.72 to
       0.76 V. The decay constant goes as the inverse of this current. With 2% more current, tau at ff_hot
       reads 0.818 us against the row's 0.8 us, and with 2% less 0.855 us (0 nA; ``make decay-ibias`` on
       ba972bd, the six drawn blocks extracted, doc/results/decay_ibias.txt). tau at ff_hot sits 4.5% above
       the row (spec table), so a current more than about 4% high takes it out of the row there.
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - ground and substrate


Operating conditions
--------------------

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.98 V, 85 C, resistors and capacitors low). The detector is 0.8 pF with 0 or 1 nA of leakage, and
the output drives 2 pF. The channel takes 3.16 mW at tt, 1.75 mA from 1.8 V (sign-off run).

Performance
-----------

The table holds every row of the specification at every corner, from the sign-off run's spec/values.csv.
Where a row is run at 0 and 1 nA of leakage, the cell gives both, in that order. tau_sigma is the
project's own row beside the mismatch row.

.. include:: spec_table.rst

tau is the small-signal decay constant, from the 60% and 22% crossings of the CSA output after 0.25 fC.
Larger charges decay more slowly at first, because M2's forward current saturates. Undershoot is judged
after the 2 fC charge. Relative to the peak it is larger after smaller charges (pulse bench on ba972bd,
the six drawn blocks extracted, read after each of its five charges at the three corners).

Start-up is judged from the end of a 10 us ramp of supply and bias together, and by the project's own
row from the end of a 1 ms ramp, until the CSA output, vg, vgr, vc1, the CSA's other bias lines, vref,
the pedestal line and the output stay within 2 mV of the corner's operating point. It takes 285, 356 and
244 us at tt, ss_cold and ff_hot after the 10 us ramp and 105, 14 and 28 us after the 1 ms ramp. The
power-on window closes 282, 353 and 227 us after the 10 us ramp. After the CSA output first comes within
20 mV of its final value it still swings by 139, 17.9 and 35.6 mV, against the project's 20 mV (listed in
signoff/pending). The crossings were not run on this revision.

The sigma of tau reads 5.03% at 0 nA and 5.37% at 1 nA at ss_cold against the project's 3.5%, over 40
samples each, and every sample stays within 25% of 1 us. The 100 e- stretch row is missed. Supply
rejection from vdd to out reads 49.3, 41.4 and 26.1 dB at 10 Hz, 100 kHz and 1 MHz at tt, 47.6, 30.0 and
20.0 dB at ss_cold and 46.2, 34.4 and 28.9 dB at ff_hot; vref moves 0.04 to 0.07 mV per 100 mV of supply
(psrr bench). The rows at 100 kHz and 1 MHz are missed. All are listed in signoff/pending, as is the
planted fault pole_zero_short, which the undershoot row does not catch. Every figure in this section
comes from the run in ``.ci/run`` on a clean clone of ef81850, with the six drawn blocks extracted and
replica_bias and power_on on the schematic.

The shaper op-amp's GBW was 1246 MHz at tt, 1074 MHz at ss_cold and 1344 MHz at ff_hot (sign-off run on
b64fd99, model bench, 10 times the frequency where its open-loop gain in the channel falls through 10).
The replica loop is broken at the sense output; broken at vg it read 107 to 138 degrees (sign-off run on
b64fd99).

.. image:: img/pulse_corners.png

The pulses are the sign-off run's pulse bench at 0 nA (``make plots``).

Noise
-----

.. image:: img/noise_sources_tt.png

The black curve is the whole channel's output noise at tt and 1 nA (the model bench's channel run). The
coloured curves are the model's sources, each referred to the output through the model's transfer. The
flicker noise of the input device dominates near the shaper's band, followed by the channel noise of the
input device and the parallel noise of M2 and the pedestal sink. ENC by source at 1 nA, from the model
(``make record-noise-sources``, doc/results/noise_sources.txt):

.. list-table::
   :header-rows: 1

   * - Source (e- rms)
     - tt
     - ss_cold
     - ff_hot
   * - series flicker
     - 86.2
     - 83.1
     - 88.2
   * - series white
     - 52.3
     - 44.9
     - 63.5
   * - M2
     - 51.7
     - 51.4
     - 49.2
   * - pedestal sink
     - 37.9
     - 36.9
     - 36.2
   * - shaper and follower
     - 20.4
     - 18.9
     - 21.7
   * - leakage
     - 19.4
     - 21.4
     - 17.4
   * - M3
     - 4.7
     - 4.6
     - 4.6
   * - total
     - 122.9
     - 117.3
     - 127.8
   * - total with the pedestal at zero
     - 110.6
     - 105.1
     - 117.1

The pedestal, with the share of M2's shot noise that it carries, costs 11 to 12 e- in quadrature. It is
kept because it holds M2 away from Vds = 0, where M2's capacitance across Cf is largest.

.. image:: img/enc_capacitance.png

ENC grows with the detector capacitance by 50 to 60 e- per pF at 50 ns (model, all corners), and the
noise-bench runs at tt agree within 1% at 0.2, 0.8 and 2 pF: 92.9, 123.7 and 192.9 e- on transistors
against 93.6, 122.8 and 191.8 e- from the model (``make record-enc``, doc/results/enc_capacitance.txt).
The model's curves for 35 and 75 ns scale RT, tau0 and Ro Co. With a small detector the parallel noise
dominates and a shorter peaking time helps (89 e- at 35 ns against 103 e- at 75 ns, 0.2 pF, tt); with a
large one the series noise dominates and a longer one helps (185 e- at 75 ns against 207 e- at 35 ns,
2 pF, tt).

.. image:: img/leakage_tt.png

Leakage adds 2 q I_leak of its own and the same again through M2, so ENC rises from 121 e- at 0 nA to
151 e- at 10 nA at tt (transistors; the model reads 120 to 148 e-). The decay constant is held only
near the specified leakage: it reads 0.95, 1.00, 1.07, 1.22 and 1.26 us at 0, 1, 2, 5 and 10 nA on
transistors, where the model holds it at its fitted 1.10 us (``make record-leakage``,
doc/results/leakage_tt.txt). Between 2 and 5 nA the decay leaves the 1.2 us of the tau row, which is
judged at 0 and 1 nA only.

.. image:: img/tau_temperature.png

Over temperature at the typical process the decay constant stays within 0.95 to 1.04 us (``make
decay-corners``, doc/results/decay_corners.txt).

The Mn K-alpha line at 5.9 keV has a FWHM of 1070 eV at tt, 1017 eV at ss_cold and 1119 eV at ff_hot
from the transistors' ENC, and 1062, 1014 and 1105 eV from the model's, against a Fano limit of 119 eV
(3.65 eV per pair, Fano factor 0.118; ``make record-line``, doc/results/line_5900ev.txt). The electronic
noise dominates the line width.

Transfer
--------

.. image:: img/transfer_tt.png

Over 0.1 to 2 fC in 0.1 fC steps at tt and 0 nA the transistors give 95.35 mV/fC with an INL of 0.17% of
full scale; the model's straight line is 95.00 mV/fC, 0.37% lower (``make record-transfer``,
doc/results/transfer_tt.txt).

Recovery
--------

The channel recovers from overloads and supply steps without help from the start-up aids; a dip of the
supply can open the power-on window again, as described below. Figures are from ``make record-overload``
and ``make record-supply`` (doc/results, csa_amp and feedback_array extracted, 0 nA) and ``make
record-brownout`` (doc/results/brownout.txt, on ba972bd with the power-on cell of the PTAT timer and
threshold, the six drawn blocks extracted, 0 nA). A charge of 5, 20 or 50 fC is followed by 1 fC charges
10, 20 and 40 us later. The shift is the output baseline before each 1 fC charge against its level before
the overload.

.. list-table::
   :header-rows: 1

   * - Corner
     - Overload
     - Shift at 10 / 20 / 40 us (mV)
     - 1 fC gain at 10 / 20 / 40 us (mV/fC)
   * - tt
     - 5 / 20 / 50 fC
     - +1.5 / +1.4 / +0.8; +3.8 / +7.6 / +5.3; +4.6 / +12.5 / +12.5
     - 96.0 / 96.0 / 96.0; 96.1 / 96.6 / 96.4; 79.9 / 95.7 / 97.1
   * - ss_cold
     - 5 / 20 / 50 fC
     - +1.9 / +1.8 / +0.9; +4.2 / +8.8 / +5.9; +4.2 / +12.5 / +13.2
     - 86.5 / 86.5 / 86.4; 86.9 / 86.7 / 86.7; 64.5 / 87.0 / 87.0
   * - ff_hot
     - 5 / 20 / 50 fC
     - +1.3 / +1.2 / +0.7; +3.5 / +6.3 / +4.4; +4.4 / +13.2 / +10.7
     - 102.7 / 102.7 / 102.6; 101.4 / 103.7 / 103.4; 88.6 / 100.4 / 104.7

No run restarts the channel: the power-on window stays closed and vg moves by at most 18 mV. After 50 fC
the CSA output sits at its upper limit for about 6 us and returns within 10 mV of its rest after about
20 us, and a 1 fC charge 10 us after it reads 13 to 25% low. The baseline shift after 20 and 50 fC comes
from the gate filter, which integrates the CSA's excursion through the drain loop and moves vg and M3's
standing current; it decays with the filter's 72 us.

A 100 mV step on the supply (300 ns, through the bench's 0.5 Ohm) moves the output baseline by -1.5 to
+0.2 mV after 5 us and by 0.03 to 0.20 mV after 30 us, and the 1 fC gain 40 us after it is within 0.4% of
the gain before. A 10 mV sine on the supply is rejected by 30.2 to 41.8 dB at 100 kHz and 20.2 to 29.0 dB
at 1 MHz (``make record-supply`` on aa6c934, csa_amp and feedback_array extracted).

With the supply dipped for 50 us with 2 us edges and the bias current held on, the power-on window opens
again after a dip to 0 V at every corner and after a dip to 1.1 V at ss_cold, and stays open 67 to 355 us
after the supply returns. After a dip to 1.1 V at tt or ff_hot no window follows the supply's return,
since there the supply comparator's threshold lies below 1.1 V and the timer is not discharged: at ff_hot
por stays low, and at tt it is high only while the supply is low, where the timer's comparator cannot
work, and falls as the supply returns through 1.35 V (the record's window_opened of 1 at tt counts that
stretch). A dip to 0 V with 1 us edges opens no window at ss_cold either, because the timer is discharged
only while the supply comparator works: por is high for about 0.4 us as the supply returns (``signoff sim
design/records.toml brownout --corner ss_cold --at dip=0 --at edge=1e-6`` on ba972bd, the six drawn
blocks extracted). The channel recovers without the aids in each of these cases, which are off from the
supply's return: out, csa_out and vg are back within 2 mV of their levels before the dip 219 us (tt) and
185 us (ff_hot) after a dip to 1.1 V, and 830 us after the dip to 0 V with 1 us edges at ss_cold. Where
the window opens, they are back 87 to 200 us after the supply returns.

Model
-----

gisanode/model.py holds the channel as equations: the CSA as an integrator on Cf with its rise and
decay constant, the pole-zero network as C1/Cf and M3's conductance over M2's, the bridged-T with the
op-amp's measured gain and GBW, Ro Co and the follower, and the noise sources at the input. The model
bench (``model`` in signoff/gisanode.toml) simulates the channel split at the summing node, fits every
parameter from those runs at the same corner, and compares the model's 1 fC peak with the whole
channel's. gisanode/README.md lists how each parameter is measured. The parameters from the sign-off
run:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - effective Cf (fF)
     - 48.8
     - 57.3
     - 41.2
   * - decay constant, fitted pole (us)
     - 1.10
     - 1.29
     - 0.96
   * - CSA rise (ns)
     - 4.0
     - 4.1
     - 4.4
   * - C1 / Cf, G3 / G2
     - 18.84, 18.44
     - 19.28, 19.25
     - 18.29, 17.84
   * - RT (kOhm), tau0 (ns), Q
     - 240, 27.6, 0.741
     - 257, 33.7, 0.741
     - 218, 22.0, 0.743
   * - op-amp GBW (MHz)
     - 1262
     - 1079
     - 1374
   * - Ro Co (ns), follower gain
     - 42.5, 0.867
     - 51.2, 0.866
     - 34.2, 0.845
   * - input capacitance (pF)
     - 1.55
     - 1.56
     - 1.56
   * - series white, flicker at 1 MHz (nV/rtHz)
     - 1.23, 3.82
     - 1.15, 3.83
     - 1.36, 3.81
   * - flicker slope
     - 0.72
     - 0.75
     - 0.72
   * - pedestal from the noise (nA)
     - 3.8
     - 3.0
     - 4.4
   * - 1 fC peak, model and transistors (mV)
     - 95.00, 95.15
     - 85.98, 86.06
     - 100.96, 101.26
   * - peaking time, model and transistors (ns)
     - 51.5, 51.4
     - 61.2, 61.3
     - 43.4, 43.1
   * - ENC at 1 nA, model and transistors (e-)
     - 122.8, 123.7
     - 117.1, 117.5
     - 127.8, 129.5

The model's peak is within 0.3% of the transistors' at every corner. Its decay constant is the pole
of a fit that keeps the gate filter's slow drift apart, so it reads about 10% above the decay bench's
60% to 22% figure; it only sets the pole-zero tail. The "pedestal" is the parallel noise left after the
leakage and M2's 4kT/R, as a current that counts twice (through M2 and its sink). It also holds the
bias network's share, so it reads above the nominal 2 nA.

With C2 built from two units (the planted fault bridge_two_units), the model bench at tt moves the
model's peak from 95.0 to 59.1 mV and its peaking time from 51.5 to 65.3 ns, tau0 from 27.6 to 39.0 ns
and Q from 0.741 to 0.526, and the channel follows within 0.1%. The gain row catches the fault at every
corner (53.3 to 63.8 mV/fC, sign-off run).

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Supply current at tt
   * - csa_amp
     - folded cascode with a cascoded 600/0.15 input device at 1 mA, PMOS source and cascode, cascoded
       NMOS sink; drawn, 99.7 by 158.4 um
     - 1.11 mA
   * - feedback_array
     - 32 array units, two M2 and 40 M3 units, native nfet_05v0_nvt 2.5/12.5, dummies at both ends, and
       the 2 nA pedestal sink; one row of 76 units, drawn, 278.7 by 26.1 um
     - 21 nA of I2 and about 26 nA through M3
   * - feedback_caps
     - Cf and twenty C1 units, 4.70 um MIM units that with their drawn plates give 50 fF each, in common
       centroid with Cf at the centre inside a ring of 24 dummy units; drawn, 65.0 by 30.2 um
     - none
   * - replica_bias
     - 10 uA copies of ibias for the blocks, I2 (a PTAT part, a falling VGS/R part and a PTAT-over-resistor
       part taken out, then 2/38 stacks), the drain sense loop and its 140 mV step, the pedestal
       reference, the start-up aids, vref and the 72 us gate filter
     - 0.07 mA
   * - power_on
     - supply comparator that discharges the timer while the supply is below its threshold (below 1.1 V
       at tt and ff_hot, above it at ss_cold; see Recovery), a timer of about 9 pF of pfet in accumulation
       charged by about 10 nA, compared with a PTAT current into a resistor, and a Schmitt trigger (values
       from the cell's comments); its outputs por and porb mark the power-on window
     - 6.6 uA at tt outside the window, 6.4 uA of it in the supply comparator (the cell alone, schematic operating point)
   * - shaper_opamp
     - NMOS lvt input pair, PMOS lvt second stage, 120 fF Miller capacitor; pair and mirror in common
       centroid; drawn, 34.2 by 34.9 um
     - 0.35 mA
   * - shaper_network
     - bridged-T (RT of four 62 kOhm segments twice, interleaved, C2 one 68 fF unit, C3 two) and Ro Co
       (38 kOhm, 1.0 pF); drawn, 26.7 by 76.1 um
     - none
   * - output_buffer
     - nfet_01v8_lvt follower, 160/0.15, with an NMOS sink; its drain held near 1.1 V by a native
       nfet_03v3_nvt cascode (two 80/0.9) with its own bias; drawn, 30.7 by 48.1 um
     - 0.15 mA

Design notes
------------

The feedback units are native devices because the kit model gives a weak-inversion nfet_01v8 unit a
drain-to-source transcapacitance of about -1.2 fF/um2, which takes half of Cf for a 20 um2 unit and
changes with the unit's Vds during a pulse. The native device shows about 0.15 fF/um2. The unit area
of 31 um2 is a compromise between this term, which grows with the area of M2, and the mismatch of tau,
which falls with it. doc/failures.rst gives the runs behind this choice.

The gate filter is a string of two pfet_01v8_lvt devices in triode with grounded gates and 12 pF of
inverted nfet on vg, 72 us at tt, 60 us at ss_cold and 75 us at ff_hot (operating-point values of the
margins run). It carries no DC current, so vg equals vgr at the operating point. The gates of M2 and M3
load vg with about 0.3 pF that couples to the CSA output, and the capacitor keeps vg from following the
signal, which would change M3's standing current.

vref is the gate voltage of one finger of the output follower, at the follower's current density and
body bias, on top of a PTAT drop across XRR, 48.3 kOhm of res_high_po. Its 10 uA comes from a cascoded
mirror whose reference drain an error amplifier (XE1 to XE5) holds on the copies' drain, so the current
does not follow the supply; vref moves 0.04 to 0.07 mV per 100 mV of supply (psrr bench, sign-off run).
The output rests near the PTAT drop. The sink's margin at 2 fC was 0.15 V or more at every corner before
the follower's cascode; with it the 2 fC low point at ss with cap low sits 35 mV above the sink's
saturation (design deck, schematic; doc/failures.rst, Supply rejection).

The array drains are held 140 mV (PTAT) above the CSA output, which keeps the units saturated at every
corner whatever their threshold. An nfet_01v8 differential pair compares the array drain with a step
of 1 uA through 140 kOhm of res_high_po above the CSA output and drives the array gates. A 1 pF MIM
capacitor from the drain to the gates makes the array act as a diode above the loop's 15 kHz, so vgr
follows the CSA output during a pulse as the diode-connected array did. The loop probe breaks it at the
sense output, a port of replica_bias that the channel joins to vgr.

I2 has three parts. A PTAT unit of ibias sets most of it. A falling VGS/R current (12% of I2 at 27 C)
offsets the kit's temperature terms, M2's own capacitance across Cf and the ratio of the array's current
to M2's conductance. A PTAT current through a resistor, n UT ln 8 / R and a fifth of I2, is taken out,
so that I2 rises with the resistor corner. The kit ties the MIM corner to the resistor corner, so this
part works against the +15.8% and -14.3% of Cf. A 2 nA PTAT pedestal flows out of the input through M2,
so M2 never rests at Vds = 0, where its capacitance term is largest. doc/failures.rst gives the
recorded attempts behind these values.

The CSA has a second rest state with its output at the rail, M2 saturated and the array off. Start-up is
therefore helped, but only inside a power-on window that power_on opens when the supply comes up, and
again after a dip that the supply comparator sees (see Recovery), and closes 227 to 353 us after a 10 us
ramp (ff_hot to ss_cold, sign-off run): a PTAT current into a resistor sets its threshold and a PTAT
current charges a pfet accumulation capacitor, so the window goes as R C. Inside the window XK1 senses the
CSA output within a threshold of vdd and XK3 lifts vgr, a clamp holds vgr within an lvt Vgs of the CSA
output, the vref filter is bypassed, and a buffer drives vg from vgr, so vgr carries only a gate and the
replica loop keeps 65 degrees or more (replica_loop_window bench). Outside it the kick is held off, the
clamp and the buffer are off, and the largest sink on vgr that a drain error can draw is the sense tail,
half of I2, so an overload cannot drag vd down through Cc and restart the channel.

Newton fails on the closed channel, so every deck finds its operating point with two aids
(benches/operating_point.spice): 1e12 H inductors, each two transconductances and a capacitor, that tie the
array drain to its reference and the array gate to a source which a bisection and false-position search
sets until the drain aid carries under 0.1% of I2. A run is void where the search ends short of that,
where vg and vgr differ by more than 0.1 mV, where the gate aid carries more than 5 nA, or where the op
that the analyses start from came from ngspice's transient op. An op of the search that came from the
transient op holds the aids open; the search sets it aside, says so in the log and tries the step again
nearby. The decks solve with KLU and a gmin factor of 3, except the
noise decks, which need Sparse 1.3 for ngspice's noise analysis.

Every device carries junction areas and perimeters. csa_amp, feedback_array, feedback_caps,
shaper_opamp, shaper_network and output_buffer are drawn, and every figure of the models configuration
comes from their capacitance extraction; replica_bias and power_on are simulated from the schematic.
The channel netlist keeps estimated wire loads for the routes between blocks, which no layout script draws:
30 fF on csa_out, 20 fF on sum and 15 fF on amp. The input runs on metal 3 over a grounded metal 2 shield
in feedback_array and leaves feedback_caps on metal 5 over a grounded metal 4 shield.

.. image:: img/csa_amp_layout.png

.. image:: img/feedback_array_layout.png

.. image:: img/feedback_caps_layout.png

.. image:: img/shaper_opamp_layout.png

.. image:: img/shaper_network_layout.png

.. image:: img/output_buffer_layout.png

The layout pictures are made by ``make layout-png`` from the GDS that the layout scripts write.

Saturation margins
------------------

``make margins`` lists Vds minus Vdsat of every transistor at each corner and crossing in doc/results,
on the schematic. Weak-inversion feedback units, triode filter strings, the upper units of the I2 stacks,
the start-up switches, the power-on logic and MOS capacitors are listed but not checked for saturation. The
MOS resistors of the bias filters (XRN, XRP, XRC and XRV in csa_amp, the gate and vref filters) are held to
100 mV of overdrive instead; the lowest is XRN with 113 mV at ss_cold. Every checked device keeps at least 97 mV at ss_cold, 87 mV at tt and
68 mV at ff_hot, and 58 mV or more at every crossing (XM6 of the shaper op-amp at ss, 1.62 V and 85 C).

Not met and not built
---------------------

Every row and block of the specification is built and met at every corner. These are not met, each
listed in signoff/pending with its figure and reason: the project's sigma-of-tau row (5.03 and 5.37% at
ss_cold against 3.5%, four attempts in doc/failures.rst), the supply rejection rows at 100 kHz and 1 MHz,
the CSA's swing at start-up, and the planted fault pole_zero_short, which no row catches. The 100 e-
stretch row (118.0 to 130.2 e-) gates nothing.
