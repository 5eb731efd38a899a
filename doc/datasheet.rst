gisanode datasheet
==================

gisanode is a charge-sensitive amplifier and semi-Gaussian shaper for one silicon-drift-detector anode.
The anode charge is integrated on a 50 fF MIM capacitor. The feedback resistor M2 is one weak-inversion
unit whose gate is set by 32 diode-connected copies of the same unit carrying I2, so its resistance is
n UT / I2 whatever the threshold or the leakage. Twenty more units (M3) and twenty more capacitor units
(C1) form the pole-zero network, which turns the CSA output into a current impulse of 20 times the input
charge into the shaper's summing node. A two-stage op-amp with a bridged-T feedback (Q = 0.707) and a real
pole Ro Co shapes it, and an NMOS follower drives the pad.

Figures in this document come from the schematic with junction areas and estimated wire loads. Each names
the run that made it. "Sign-off run" is one whole ``signoff run signoff/gisanode.toml`` on revision
45896ed (2026-12-23), and "margins run" is ``signoff sim signoff/gisanode.toml margins`` at each corner on
the same circuits.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - anode; rests at the input device's gate voltage (0.58 to 0.71 V over the corners, margins run)
   * - out
     - output
     - negative-going pulse, about 95 mV/fC at tt, into 2 pF; rests at 0.56 V at tt, 0.44 V at ss_cold
       and 0.66 V at ff_hot (margins run)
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
(ff, 1.98 V, 85 C, resistors and capacitors low). The supply current is 1.71 mA at tt, 1.26 mA at ss_cold
and 2.10 mA at ff_hot, ibias excluded (margins run).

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
     - 110
     - 104
     - 118
   * - decay constant (us)
     - 0.8 to 1.2
     - 0.99, 0.93
     - 1.27, 1.15
     - 0.66, 0.66
   * - gain (mV/fC)
     - 80 to 120
     - 96.6, 94.2
     - 84.7, 83.6
     - 106.4, 102.9
   * - INL over 0 to 2 fC (%)
     - at most 1
     - 0.58, 0.19
     - 0.31, 0.09
     - 0.94, 0.42
   * - undershoot (%)
     - at most 2
     - 0.60, 0.46
     - 0.70, 0.53
     - 0.47, 0.50
   * - peaking time (ns)
     - 45 to 55 at tt
     - 50.3, 50.2
     - 60.1, 60.1
     - 41.9, 41.8
   * - power (mW)
     - at most 4 at tt
     - 3.08
     -
     -
   * - lowest op-amp output at 2 fC (V)
     - at least 0.25
     - 0.67, 0.68
     - 0.71, 0.71
     - 0.58, 0.60
   * - CSA open-loop gain (dB)
     - at least 70
     - 78.8
     - 77.9
     - 76.9
   * - CSA loop phase margin (deg), crossover (MHz)
     - at least 60
     - 99.4, 52
     - 104.3, 55
     - 95.8, 45
   * - shaper loop phase margin (deg), crossover (MHz)
     - at least 60
     - 80.5, 179
     - 89.3, 176
     - 75.8, 172
   * - op-amp GBW (MHz)
     - at least 1000 at ss_cold
     - 1329
     - 1117
     - 1455
   * - replica loop phase margin (deg)
     - at least 60
     - 180
     - 180
     - 180
   * - start-up settling (us)
     - at most 1000
     - 440
     - 503
     - 414

The op-amp GBW is the largest product of open-loop gain and frequency below the op-amp's unity-gain
frequency, measured on an open-loop copy that carries the network, follower and pad. The unity-gain
frequency itself is 724 to 775 MHz, because the second stage's pole and the Miller zero bend the gain
there (sign-off run, shaper_loop bench). The decay constant misses at ss_cold and ff_hot, and its
mismatch yield at ss_cold is 0.43 at 0 nA and 0.95 at 1 nA (40 samples); signoff/pending lists the misses.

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
       NMOS sink
     - 1.11 mA
   * - feedback_array
     - 32 array units, M2 and 20 M3 units, native nfet_05v0_nvt 2.5/12.5, dummies at both ends
     - 42 nA of I2 and 26 nA through M3
   * - feedback_caps
     - Cf and twenty C1 units, 50 fF MIM each
     - none
   * - replica_bias
     - 10 uA copies of ibias for the blocks, I2 (ibias/24 then 4/40), vref and the 75 us gate filter
     - 0.06 mA
   * - shaper_opamp
     - NMOS lvt input pair, PMOS lvt second stage, 120 fF Miller capacitor
     - 0.35 mA
   * - shaper_network
     - bridged-T (RT 232 kOhm twice, C2 79 fF, C3 158 fF) and Ro Co (39.5 kOhm, 1.0 pF)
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

I2 is PTAT, so n UT / I2 would be flat over temperature. Two effects of the kit model spread it. The
subthreshold current rises with Vds, so the diode-connected array carries more than M2 at zero Vds for
the same gate voltage, more so when cold. The native unit's low threshold leaves the array only 48 mV of
Vds at ff_hot (0.15 V at tt and 0.26 V at ss_cold, margins run), which is 1.5 UT, so the array is not
saturated there and M2 reads low. With the MIM corners in the same direction tau spreads from 0.66 us at
ff_hot to 1.27 us at ss_cold. A level shift that keeps the array saturated and a temperature shaping of
I2 are needed and are not built yet.

Every device carries junction areas and perimeters. The channel netlist carries estimated wire loads of
30 fF on csa_out, 20 fF on sum and 15 fF on amp, marked in cells/channel.spice, to be removed when the
blocks are drawn.

Saturation margins
------------------

``make margins`` lists Vds minus Vdsat of every transistor at each corner in doc/results. Weak-inversion
feedback units, triode filter strings and MOS capacitors are listed but not checked. At ss_cold the
input-cascode bias source of csa_amp (XMP5) is 43 mV into triode; every other checked device keeps at
least 76 mV at ss_cold and 116 mV at the other corners.
