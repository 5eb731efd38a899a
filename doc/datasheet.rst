gisanode datasheet
==================

gisanode is a charge-sensitive amplifier and semi-Gaussian shaper for one silicon-drift-detector anode.
The anode charge is integrated on a 50 fF MIM capacitor. The feedback resistor M2 is two weak-inversion
units whose gate follows an array of 32 copies of the same unit carrying I2, with their drains held
140 mV above the CSA output by a small sense loop, so the resistance is 16 UT / I2 whatever the
threshold or the leakage. Forty more units (M3) and twenty capacitor units (C1) form the pole-zero
network, which turns the CSA output into a current impulse of 20 times the input charge into the
shaper's summing node. A two-stage op-amp with a bridged-T feedback (Q = 0.707) and a real
pole Ro Co shapes it, and an NMOS follower drives the pad.

csa_amp and feedback_array are simulated from their capacitance extraction (Magic) and the other
blocks from the schematic with junction areas and estimated wire loads. Each figure names the run that
made it. "Sign-off run" is one whole ``signoff run signoff/gisanode.toml`` on revision 21ed53b
(2026-12-23), run by ``.ci/run`` on a clean clone, and "margins run" is ``make margins`` (schematic of every
block) on the same circuits.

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
     - negative-going pulse, 95 mV/fC at tt (sign-off run), into 2 pF; rests near 0.56 V at tt, 0.44 V at
       ss_cold and 0.66 V at ff_hot (margins run of revision 45896ed; not read again since)
   * - ibias
     - input
     - 10 uA at 27 C, proportional to absolute temperature, sourced into the pin; the pin sits at 0.72 to
       0.76 V
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - ground and substrate

Operating conditions
--------------------

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.98 V, 85 C, resistors and capacitors low). The channel takes 3.10 mW at tt, 1.72 mA from 1.8 V
(sign-off run).

Performance
-----------

The table gives the sign-off run's figures at 0 and 1 nA of leakage where the row is run at both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ENC at 1 nA (e- rms)
     - at most 150
     - 122
     - 116
     - 128
   * - decay constant (us)
     - 0.8 to 1.2
     - 0.95, 1.00
     - 1.09, 1.13
     - 0.83, 0.88
   * - mismatch yield of tau, 40 samples
     - at least 0.95
     - 
     - 1.0, 1.0
     - 
   * - sigma of tau, 40 samples (%)
     - at most 3.5 (project row)
     - 
     - 4.3, 4.5
     - 
   * - gain (mV/fC)
     - 80 to 120
     - 95.3, 94.9
     - 86.0, 85.8
     - 101.5, 100.9
   * - INL over 0 to 2 fC (%)
     - at most 1
     - 0.13, 0.07
     - 0.08, 0.07
     - 0.22, 0.11
   * - undershoot (%)
     - at most 2
     - 0.27, 0.28
     - 0.38, 0.40
     - 0.22, 0.21
   * - peaking time (ns)
     - 45 to 55 at tt
     - 51.4, 51.4
     - 61.2, 61.3
     - 43.0, 43.1
   * - power (mW)
     - at most 4 at tt
     - 3.10
     - 
     - 
   * - CSA open-loop gain (dB)
     - at least 70
     - 79.0
     - 78.9
     - 76.7
   * - CSA loop phase margin (deg), crossover (MHz)
     - at least 60
     - 95.1, 46
     - 99.0, 48
     - 92.5, 41
   * - shaper loop phase margin (deg), crossover (MHz)
     - at least 60
     - 84.0, 128
     - 92.0, 124
     - 79.8, 130
   * - op-amp GBW (MHz)
     - at least 1000 at ss_cold
     - 1330
     - 1118
     - 1456
   * - replica loop phase margin (deg), crossover (kHz)
     - at least 60
     - 70.8, 69.4; 15
     - 70.9, 69.0; 13
     - 69.7, 68.6; 16
   * - start-up settling (us)
     - at most 1000
     - 1677
     - no value
     - over 2000

The op-amp GBW is the largest product of open-loop gain and frequency below the op-amp's unity-gain
frequency, measured on an open-loop copy that carries the network, follower and pad. The unity-gain
frequency itself is 722 to 774 MHz, because the second stage's pole and the Miller zero bend the gain
there (sign-off run, shaper_loop bench). The replica loop is broken at the sense output; its second
figure, with the loop broken at vg, is 107 to 138 degrees. The start-up row is missed: after the start-up
kick the gate filter is pulled down only by the sense stage's tail, the ff_hot record ends 24.9 mV short
of the operating point, and at ss_cold the bench's own operating point does not settle within the 2 ms
fallback. The sigma of tau is missed too; signoff/pending lists both.

.. image:: img/pulse_tt.png

.. image:: img/decay_tt.png

.. image:: img/noise_tt.png

The plots are made by ``make plots`` from tt runs of the pulse, decay and noise benches.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Supply current at tt
   * - csa_amp
     - folded cascode with a cascoded 600/0.15 input device at 1 mA, PMOS source and cascode, cascoded
       NMOS sink; drawn, 99.7 by 154.4 um
     - 1.11 mA
   * - feedback_array
     - 32 array units, two M2 and 40 M3 units, native nfet_05v0_nvt 2.5/12.5, dummies at both ends, and
       the 2 nA pedestal sink; one row of 76 units, 278.7 by 26.1 um
     - 21 nA of I2 and about 26 nA through M3
   * - feedback_caps
     - Cf and twenty C1 units, 50 fF MIM each
     - none
   * - replica_bias
     - 10 uA copies of ibias for the blocks, I2 (a PTAT part, a falling VGS/R part and a PTAT-over-resistor
       part taken out, then 2/38 stacks), the drain sense loop and its 140 mV step, the pedestal
       reference, the start-up kick, vref and the 72 us gate filter
     - 0.07 mA
   * - shaper_opamp
     - NMOS lvt input pair, PMOS lvt second stage, 120 fF Miller capacitor
     - 0.35 mA
   * - shaper_network
     - bridged-T (RT 242 kOhm twice, C2 75 fF, C3 150 fF) and Ro Co (39.5 kOhm, 1.0 pF)
     - none
   * - output_buffer
     - nfet_01v8_lvt follower, 160/0.15, with an NMOS sink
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
body bias, on top of a PTAT drop across 50 kOhm of res_high_po. The output therefore rests near that
drop, and the follower's sink keeps at least 0.15 V at 2 fC at every corner.

The array drains are held 140 mV (PTAT) above the CSA output, which keeps the units saturated at every
corner whatever their threshold. An nfet_01v8 differential pair compares the array drain with a step
of 1 uA through 140 kOhm of res_high_po above the CSA output and drives the array gates. A 1 pF MIM
capacitor from the drain to the gates makes the array act as a diode above the loop's 15 kHz, so vgr
follows the CSA output during a pulse as the diode-connected array did. The loop probe breaks it at the
sense output, a port of replica_bias that the channel joins to vgr.

I2 has three parts. A PTAT unit of ibias sets most of it. A falling VGS/R current (13% of I2 at 27 C)
offsets the kit's temperature terms, M2's own capacitance across Cf and the ratio of the array's current
to M2's conductance. A PTAT current through a resistor, n UT ln 8 / R and a fifth of I2, is taken out,
so that I2 rises with the resistor corner. The kit ties the MIM corner to the resistor corner, so this
part works against the +15.8% and -14.3% of Cf. A 2 nA PTAT pedestal flows out of the input through M2,
so M2 never rests at Vds = 0, where its capacitance term is largest. doc/failures.rst gives the
recorded attempts behind these values.

The CSA has a second rest state with its output at the rail, M2 saturated and the array off. XK1 senses
the CSA output within a threshold of vdd and XK3 then pulls vgr to vdd. The gate filter must then
discharge through the sense stage's 10 nA tail, which makes the start-up slow (see Performance).

The operating point of the closed loops is hard for ngspice's Newton iterations at -40 C, so the decks
fall back to 2 ms of transient from power-on and void a run in which vg and vgr differ by more than
0.1 mV after it.

Every device carries junction areas and perimeters. The drawn blocks bring their own extracted
capacitance. The channel netlist keeps estimated wire loads for the routes between blocks that are not
drawn: 30 fF on csa_out, 20 fF on sum and 15 fF on amp. The input runs on metal 3 over a grounded metal 2
shield, and extraction gives 0.026 fF from it to the array drain, 0.41 fF to vg and none to csa_out or
vgr.

.. image:: img/csa_amp_layout.png

.. image:: img/feedback_array_layout.png

The layout pictures are made by ``make layout-png`` from the GDS that the layout scripts write.

Saturation margins
------------------

``make margins`` lists Vds minus Vdsat of every transistor at each corner and crossing in doc/results,
on the schematic. Weak-inversion feedback units, triode filter strings, the upper units of the I2 stacks,
the start-up switches and MOS capacitors are listed but not checked. Every checked device keeps at least
126 mV at tt and 144 mV at ff_hot. At ss_cold the pfet mirror of the falling-current generator (XV4) is
7.5 mV into triode and XV2 keeps 34 mV; at ss with cap low they are 63 and 19 mV into triode, at ss and
85 C the op-amp's XM6 keeps 20 mV and the CSA's XMN3 32 mV. These misses are listed in signoff/pending.
