Design failures
===============

Each note gives what failed while the channel was built, its cause and the fix. Figures are from the
schematic, from single-bench runs of ``signoff sim`` at tt unless a corner is named.

Feedback units bend the gain
----------------------------

With the feedback units as single 2/10 nfet_01v8 devices, the channel gain fell from 91 mV/fC at 0.25 fC to
81 mV/fC at 2 fC (INL 1.66% at 0 nA) and tau read 0.64 us where n UT / I2 gave 0.97 us. An AC run with
an ideal amplifier showed an effective feedback capacitance of 24 fF for the 50 fF MIM. The kit model
gives a weak-inversion unit about -1.2 fF/um2 of drain-to-source transcapacitance when the CSA output
is above the input, nearly the same for every nfet_01v8 geometry and corner, and this term changes with
the unit's Vds during a pulse while the saturated M3 units keep theirs. Each 2/10 unit also showed
49 fF of gate-source capacitance in weak inversion.

Fix: the units are native nfet_05v0_nvt devices of 2.5/12.5, which show about 0.15 fF/um2. On the
whole channel at tt the INL is 0.58% at 0 nA and 0.19% at 1 nA. A unit of 1/5 nfet_01v8 gave a similar
INL (0.40%) but a mismatch sigma of tau of 5.1% at tt against 3.4% for the native unit (40-sample runs
of the decay bench).

Stacked units delay the feedback resistor
-----------------------------------------

Two 2/5 nfet_01v8 devices in series remove the transcapacitance (effective Cf 49 fF), but the midpoint,
loaded by the model's weak-inversion gate capacitance through 15 MOhm, held the CSA output flat for
about 0.5 us before it decayed. The saturated M3 stacks have no such delay, so the pole-zero network no
longer tracked. Undershoot reached 2.8% at 1 nA, and removing all twenty M3 units raised it only to 3%,
which would have left the planted M3 fault invisible.

Fix: single devices (see above).

Gate filter moved by the signal
-------------------------------

The M2 and M3 gates couple about 1 pF of gate-source capacitance from the CSA output onto vg. With
4 pF of filter capacitance vg followed the CSA output by about 17%, which changes M3's standing
current and not M2's. Pinning vg with an ideal capacitor in the pulse deck lowered the undershoot at
1 nA from 2.8% to 1.3%.

Fix: the gate filter capacitor became 19 pF of inverted nfet, with a triode string of two devices. With
the native units, whose gates load vg with only 0.3 pF, vgr sits lower and the string's resistance rose
to 3 MOhm a device, which made the filter 107 us at tt; the capacitor is now 12 pF for 72 us.

Feedback resistance drifts with temperature
-------------------------------------------

M2 read 21.7 MOhm at tt, 24.0 MOhm at ss and -40 C and 20.5 MOhm at ff and 85 C with a PTAT I2, where
n UT / I2 predicts one value (single-unit operating-point runs, 2/10 nfet_01v8 units, 32 in the array).
The diode-connected array works at Vds of about 0.5 V and M2 at Vds near zero. The kit's subthreshold
current rises with Vds by 19%/V at 85 C and 28%/V at -40 C, so the array sees a lower threshold than M2,
and more so when cold. The ratio of M2's conductance to I2/(n UT) is 0.85 at -40 C, 0.93 at 27 C and
0.98 at 85 C, nearly the same for every process corner and for lvt, 5 V native and other widths and
lengths. With the MIM corners in the same direction, tau spreads by a factor of 1.57 between ss_cold and
ff_hot against the 1.5 that the 0.8 to 1.2 us window allows.

Fix: the array drains are now held 140 mV above the CSA output by the drain loop, and I2 is shaped over
temperature and over the resistor corner (see "Decay constant over the corners" below). With the diode
array the units sat at only 48 mV of Vds at ff_hot (margins run), so they were not saturated there.

Mirror ratio of 1/208 from mixed geometries
-------------------------------------------

The first I2 mirror divided ibias by 208 through the width to length ratio of one 0.42/29 nfet against a
12/4 diode. I2 came out 40 nA instead of 48 nA at tt, 8% below PTAT at -40 C and 13% above it at 85 C,
because the two geometries have different thresholds and slopes.

Fix: I2 is divided in two steps of identical units, one 1.5/16 nfet against sixteen (1/16), then four
0.42/20 pfet_01v8_lvt units against fifty-two (1/13).

Multi-finger devices are binned by total width
----------------------------------------------

A reference side of one pfet with nf = 52 and w = 21.84 (0.42 um fingers) gave 68 nA into the array
where 4/52 of its current predicted 43 nA. The kit picks the model bin from the total width, so the
fingers did not match the single 0.42 um output units.

Fix: every device that must match a unit is a repeated instance of that unit. nf is kept only where a
device matches nothing or only devices of its own total width.

Loop gain read with the wrong sign of the injected current
----------------------------------------------------------

The first loop-gain post command took the current ratio of Tian's method with the wrong sign. On a
two-pole test loop with a 100 Ohm driver into 10 kOhm it read 52.95 degrees where the analytic value is
51.82 degrees, an error that grows as the driver impedance approaches the load's.

Fix: the sign was corrected and tests/test_loop.py now runs that loop in ngspice and compares the
margin and crossing with the analytic ones.

Start-up slewed by I2
---------------------

The 19 pF gate capacitor charges from vgr, which is fed only by I2. At ss_cold (about 23 nA) the
start-up bench settled after 1115 us against the 1000 us limit (with the 2/5 stacked units).

Fix: with the native units I2 is 42 nA at tt and the capacitor 12 pF, and the bench settles within
503 us at every corner (sign-off run on revision 45896ed). The start-up still slews on I2, so a power-on path from the supply that
precharges vg would add margin.

Bias source of the CSA in triode at ss_cold
-------------------------------------------

XMP5, the PMOS source of the CSA's bias branch, was 43 mV into triode at ss_cold (``make margins``),
because the lvt nmos pair below it (XMNA, XMNB) needed more gate drive than 1.62 V left at -40 C.

Fix: XMNA became 20/1 (two fingers) and XMNB 40/2 (four fingers). The smallest margin of XMP5 is then
74 mV at ss_cold and 130 mV at ff_hot (margins bench, schematic).

M2 adds its own capacitance across Cf
-------------------------------------

The step per charge of the CSA gave an effective Cf of 46.4 fF at tt with the diode array and no
pedestal, against 50 fF of MIM. With an ideal amplifier, an ideal 50 fF Cf and one unit in place of M2
(design/feedback_unit.py, doc/results/feedback_unit.txt), a native 2.5/12.5 unit at Vds = 0 adds
-3.3, -5.7 and -7.5 fF at -40, 27 and 85 C, and the same at ss and ff. The term grows with the unit's
area (-10.1 fF for 5/12.5 at 27 C) and falls when M2 carries current: with 1 nA through it, -2.6 fF at
27 C. A pfet_01v8_lvt unit with its well on the CSA output gives -1.1 to -6.6 fF, no better over
temperature, and nfet_01v8 -25 fF.

The same term set the INL at ff_hot, 0.94% at 0 nA in the first landing against 0.42% at 1 nA: at
Vds = 0 it is largest and changes most with the CSA output during a pulse, so the gain bends with the
charge, and more at 85 C where the term is largest.

Fix: M2 stays two native units and carries a pedestal of 2 nA at 27 C (XPED), so it never rests at
Vds = 0. The INL at ff_hot is then 0.22% at 0 nA and 0.11% at 1 nA (sign-off run on 21ed53b). The effective Cf is then the MIM minus 0.4 fF at tt, plus 0.5 fF at ss_cold and minus 1.0 fF
at ff_hot (decay bench, doc/results/decay_corners.txt).

Single pfet units copy I2 with 2.4% of spread
---------------------------------------------

With two 0.42/20 lvt units at the output of the I2 mirror, the mismatch sigma of tau was 3.7% at tt
(40 samples) against 2.45% for the array and M2 alone with an ideal I2, so the mirror added about 2.8%.
The units run near gm/ID 10 at 10 nA, and a 40-sample run of the mirror alone gave 2.4%.

Fix: every I2 device is a stack of four 0.42/20 units (0.42/80 in effect), which runs near gm/ID 5 with
34 um2 a stack. The mirror alone then gives 0.59% at tt and 0.72% at ss_cold (30 samples).

Replica loop probed across a local loop
---------------------------------------

The first probe of the drain loop broke it at the array gates, with the compensation capacitor on the
driving side. There the sense stage and Cc close a positive loop of their own (Cc feeds the sense
output back to its non-inverting input, vd), so the broken loop was unstable and Tian's ratio read a
phase that rose to 445 degrees.

Fix: the sense output is its own port of replica_bias, joined to vgr in the channel, and the probe breaks
the loop there. Every path from the sense output now crosses the break, and the margin reads 69 to 71
degrees at tt.

Operating point at -40 C with the drain loop closed
---------------------------------------------------

With the drain loop closed, ngspice's Newton iterations, gmin stepping and source stepping failed at
-40 C in 10 of 16 operating points (ss and tt, four mismatch seeds, 0 and 1 nA), for every option set
tried (iteration limits, gmin, rshunt, KLU, pivot tolerances, node sets). Source stepping stalls near
0.9 V of supply, where the CSA output sits at the rail. The same runs of the diode-array channel all
converged.

Fix: the decks let ngspice fall back to 2 ms of transient from power-on, which reaches the operating
point in every case, and each deck still voids a run in which vg and vgr differ by more than 0.1 mV
after it. The measurement code refuses a log in which a transient fallback did not finish.

Operating point inside the default tolerance drifts
---------------------------------------------------

At tt the decay bench's CSA output drifted by 0.5 mV during the 2 us before the charge, and back after
it, so the 0.25 fC decay read 0.99 us instead of 0.90 us. ngspice accepts an operating point within its
relative tolerance of 1e-3, which is 0.7 mV on the CSA output, and the slow replica loop then settles
in the transient.

Fix: the configuration sets reltol = 1e-4. The baseline then moves by 0.04 mV, and the run takes no
longer.

CSA resting at the rail with M2 saturated
-----------------------------------------

With the pedestal, the channel has a second state: the CSA output at the rail, M2 saturated and
carrying the pedestal from vg to the input as a follower, and the array off because its source is
above its gate. A clamp from the CSA output to vgr (an lvt follower) only holds vgr a threshold below
the rail, which leaves the input below the CSA's balance point at ss_cold.

Fix: XK1 senses the CSA output within a pmos threshold of vdd and XK3 then pulls vgr to vdd, so M2
conducts fully and pulls the input up. In operation the CSA output is 0.87 V or more below vdd and XK3
is off.

Decay constant over the corners
-------------------------------

Each attempt below is a set of decay runs (``signoff sim``, csa_amp and feedback_array extracted, the
other blocks schematic), tau at 0 / 1 nA.

1. Diode array and PTAT I2 (first landing): 0.66 us at ff_hot and 1.27 us at ss_cold, a spread of 1.92.
2. Array drains held 140 mV above the CSA output, PTAT I2, 1 nA pedestal: 1.127 / 1.145 us at ss_cold
   and 0.760 / 0.749 us at ff_hot, a spread of 1.53 against the 1.5 that 0.8 to 1.2 us allows. At tt
   the temperature alone gave 0.964, 0.899 and 0.880 us at -40, 27 and 85 C.
3. A falling part in I2 (11%, VGS/R) flattened temperature (0.955 / 0.942 / 0.960 us at -40 / 27 /
   85 C), and a 2 nA pedestal lifted ff_hot at 0 nA, but the spread stayed at 1.52 (1.212 us at ss_cold
   with 1 nA, 0.800 us at ff_hot with 0 nA). Beyond the MIM corner, ss_cold read 3.4% long and ff_hot
   2.2% short, and the falling part itself is 9% low at ss_cold and 13% high at ff_hot against the same
   temperature at tt.
4. A PTAT-over-resistor current (n UT ln 8 / R) taken out of the I2 reference, a fifth of I2, makes I2
   rise with the resistor corner, which the kit ties to the MIM corner: 1.088 / 1.135 us at ss_cold,
   0.830 / 0.883 us at ff_hot and 0.947 / 1.005 us at tt, a spread of 1.37. This is the circuit now
   used, with a 2 nA pedestal.
5. M2 of four units (and M3 of eighty, I2 halved) for the mismatch row, with a 4 nA pedestal: 1.118 /
   1.178 us at ss_cold, 0.890 / 0.956 us at ff_hot, and a sigma of tau of 2.97% at ss_cold (40
   samples). It was not kept: the pedestal raised ENC to 133 / 126 / 138 e- at tt / ss_cold / ff_hot, and
   the halved I2 brought the array drain pole down to about 20 kHz, so the drain loop read 49 to 53
   degrees, with 1 pF or 3 pF of Cc.
6. M2 of three units, with the array at fifty units and M3 at sixty, and I2 and the 2 nA pedestal kept
   (single-bench decay, noise and replica_loop runs on a copy, csa_amp and feedback_array extracted): tau
   0.945 / 1.007 us at tt, 1.059 / 1.111 us at ss_cold and 0.834 / 0.895 us at ff_hot, ENC 124.4 / 118.5 /
   129.9 e- and replica loop margins of 65.4 degrees or more. The sigma of tau at ss_cold stayed at 4.0%
   over the 35 and 34 of 40 samples that settled; ten of the eighty runs had not settled at the end of
   the 2 ms fallback, and one read 0.25 us from a second operating point. It was not kept. With M2's own
   part down to about 2.6% (an estimate from the unit's threshold spread), some 3% is left that no M2 count
   removes; the likeliest source is XH5 of the I2 reference, a 0.5/2 lvt device with about 11 mV of
   threshold sigma that carries a fifth of the reference.

Mismatch of tau with two M2 units
---------------------------------

With M2 of two units the sigma of tau at ss_cold is 4.2% at 0 nA and 4.4% at 1 nA (40 samples, attempt 4
above), against 3.66% with the diode array and the same I2 stacks. The threshold difference between M2
and the array (3.2% alone at -40 C, feedback unit study) and the added PTAT-over-resistor and falling
paths account for it. All 80 samples stay within 25% of 1 us, so the mismatch row is met; the sigma row
is listed in signoff/pending with attempts 5 and 6 (four and three M2 units) beside it; neither keeps
every other row, and attempt 6 points at the I2 reference rather than at M2.

Start-up slews on the sense tail
--------------------------------

With the drain loop the start-up bench settled after 1417 us at tt (M2 of four units) and 1626 us (two
units), against 1000 us. The CSA comes off the rail after about 300 us, while the start-up kick holds vgr
and vg at vdd. vg must then fall by 0.6 V through the gate filter, and vgr is pulled down only by the
sense stage's 10 nA tail, so 12 pF takes about 1 ms. A 30 nA tail with a pfet clamp that pulls vgr back to
a threshold above vd settled after 621 us at tt and 1058 us at ff_hot, but at ss_cold it ended in a second
state with the CSA output 0.68 V above its operating point, and the faster sense took the loop margin to
51 to 56 degrees.

The sign-off run on 21ed53b read 1677 us at tt, 24.9 mV still to go at ff_hot after 2 ms, and no value at
ss_cold, whose operating point did not settle within the 2 ms fallback.

Fix: the power-on window below. A kick that lifts vgr only to a threshold above the CSA output, rather
than to vdd, leaves the filter little to discharge, and is part of it.

Start-up judged against a ramped operating point
------------------------------------------------

The start-up bench wrote its supply and bias as pwl sources with a dc value. Newton's operating point
took the dc values, but where Newton failed (ss_cold) the transient fallback ran the pwl waveforms, so the
reference was itself a 2 ms start-up, and at ss_cold it ended with vg and vgr apart and no value.

Fix: the sources are plain dc for the operating point, and the ramps are set on the same sources with
``alter`` just before the transient, which runs for the ramp plus 2 ms. The settle time counts from the
end of the ramp. Every deck now echoes vg - vgr at its operating point: in single-bench runs of the
decay, noise, replica_loop, shaper_loop and startup benches at tt, ss_cold and ff_hot (csa_amp and
feedback_array extracted) the runs that fell back to the transient read 13 to 40 uV against the deck's
100 uV check.

Cascode-bias filter starved at ff_hot
-------------------------------------

XRV, the 0.5/20 pfet that filters the gate of M1C, had its gate at vss and its well at vdd, 0.6 to 0.9 V
above its source. Body effect left it 13 mV of overdrive at ff_hot and 72 mV at tt (make margins,
schematic), so it acted as about 70 MOhm and vc1 charged its 6.7 pF over some 600 us, which held the CSA
at the rail.

Fix: XRV is an lvt pfet of the same size, with 0.50 to 0.69 V of overdrive over the corners and
crossings. ``make margins`` now flags a filter resistor under 100 mV of overdrive; the lowest is XRN at
113 mV (ss_cold and ss with cap low, schematic). vc1 settles 60 us after the ramp at tt, ss_cold and
ff_hot (start-up bench, csa_amp extracted).

Start-up inside a power-on window
---------------------------------

power_on opens a window from power-on, or from a dip of the supply below about 1.2 V, until a 2 pF timer
fed by a few nanoamperes passes a Schmitt trigger. Inside it the kick may lift vgr, the gate filter and the
vref filter are bypassed, and the sense tail is raised; outside it none of these can act. Attempts, with
the 10 us ramp, settle time from the end of the ramp:

1. Timer 0.42/8, tail raised by one 0.42/16 device (about 0.1 uA), no clamp (schematic, a copy of the
   start-up deck): 298 us at tt, 546 us at ff_hot. The window lasted only 135 us at ff_hot, and inside it
   the kick and the raised tail traded vgr back and forth in a relaxation oscillation at tt and ss_cold.
2. Timer 0.42/12 and the raised tail as two 0.42/20 devices in series: the run failed at ss_cold, where the
   kit gives that nfet geometry a negative channel-length modulation parameter (Pclm < 0).
3. Timer 0.42/12, raised tail of two 0.5/20 in series (about 50 nA), and a clamp (XKC1, XKC2) that holds
   vgr within an lvt Vgs of the CSA output inside the window: 414, 724 and 304 us at tt, ss_cold and
   ff_hot, and 4, 373 and 132 us from the end of a 1 ms ramp (sign-off run on b64fd99, csa_amp and
   feedback_array extracted). The window closes 341, 617 and 200 us after a 10 us ramp. At
   ss_cold a small oscillation of the CSA output (0.73 to 0.88 V) remains inside the window and stops when
   it closes; the settle time there is the window plus about 50 us.

Attempt 3 is the circuit now used. Outside the window the largest error-driven sink on vgr is the sense
tail, 0.49 to 0.50 of I2 at every corner and crossing (make margins, schematic).

Power-on window held open at ss, 85 C
-------------------------------------

The first crossing runs of attempt 3 read -2.6 degrees of replica loop margin, a failed CSA loop run and
no start-up at ss, 1.62 V, 85 C with resistors high. The supply comparator's threshold is a VGS plus the
drop of a PTAT current across res_high_po, and with 290 kOhm it reached 1.56 V there (1.10 V at ff, -40 C),
so at 1.62 V the timer was held at vss, the window never closed and the start-up aids stayed on. An
operating-point sweep of power_on alone at each corner's models showed it.

Fix: 218 kOhm, which puts the threshold at 0.98 to 1.32 V over the corners and crossings (1.14 V at tt),
0.30 V or more below the lowest supply.

Falling-current generator out of saturation at 1.62 V, -40 C
------------------------------------------------------------

The VGS/R generator stacks XV1's and XV2's gate drops under XV4, so at 1.62 V and -40 C XV4 was 7.5 mV into
triode (63 mV with cap and resistor low) and XV2 kept 34 mV (make margins, schematic).

Fix: XV2 is an lvt nfet, and XV3 and XV4 are five 3.2/2 units each near 90 mV of overdrive. XV2 keeps
130 mV and XV4 200 mV at ss_cold. The first version of the fix used single 16/2 devices with XV5 at 3.2/2,
and tau at tt and ss_cold fell by 2 and 5%. The two widths fall in different model bins, so XV5 copied
0.30 of XV3 at ss_cold rather than a fifth; the old 4/2 and 0.8/2 pair had copied 0.21 to 0.26 over the
corners for the same reason. With XV5 one unit of XV3's geometry it copies 0.20 to 0.21 at every corner,
and tau read 0.960 / 1.019 us at tt, 1.091 / 1.141 us at ss_cold and 0.844 / 0.900 us at ff_hot (0 / 1 nA,
decay bench, csa_amp and feedback_array extracted), against 0.947 / 1.001, 1.088 / 1.135 and 0.830 / 0.883
us before. At ss_cold two of the forty mismatch samples at 1 nA then fell outside 25% (1.27 and 1.29 us),
so the mismatch row read exactly its 0.95. The falling part's resistor was shortened from 182 to 163 um,
a tenth more falling current, which recentres tau at 0.947 / 1.002 us at tt, 1.077 / 1.123 us at ss_cold and
0.835 / 0.888 us at ff_hot (same benches). One sample at 1 nA still reads 1.27 us, so the mismatch row
reads 1.0 and 0.975 at 0 and 1 nA against 0.95 (sign-off run on b64fd99), and ss with cap low reads
0.801 us at 0 nA (``make crossings``).

Op-amp second stage at 1.62 V, 85 C
-----------------------------------

At ss, 1.62 V and 85 C the op-amp output sits at 1.30 V, and XM6 kept 20 mV of saturation (make margins,
schematic). A shorter XM6 (0.35 um) gave 65 mV but lowered its vsg below XM4's, which took XM4 to 25 mV at
ff_hot.

Fix: XM3, XM4 and XM6 are all 1.5 times wider at the same length, so the mirror and the second stage keep
equal vsg. XM6 keeps 69 mV at ss and 85 C, and the shaper loop reads 91.4, 78.7 and 95.9 degrees at ss_cold,
ff_hot and ss at 85 C with 1115, 1436 and 1023 MHz of op-amp GBW (shaper_loop bench, schematic op-amp).

CSA bias cascodes at ss, 85 C
-----------------------------

At ss, 1.62 V and 85 C the CSA's bias cascodes XMN3 and XMN4 kept 32 and 44 mV (make margins, schematic).
Their drains sit one vsg of MP0 (of MP4 for XMN4) below vdd. MP1 8% wider, with MP0 scaled with it, left
XMN3 at 46 mV, because MP0 runs 0.45 V of overdrive there and the width moves its vsg by only 17 mV.

Fix: MP1 is 528/2 and MP0, MP3 and MP5 are 20% wider with it, so every ratio holds, and MP4 is 1.25/4.
XMN3 and XMN4 keep 66 and 94 mV at ss, 85 C, MP1 keeps 176 mV or more, and no device of the channel is under
50 mV at any corner or crossing (make margins, schematic). MP4 at 1.2 um made the csa_ac operating point
at ff_hot fail to converge on the extracted block, so 1.25 um was taken.

Leakage shot noise missing from the noise bench
-----------------------------------------------

The noise bench made the leakage's shot noise with a resistor of 2kT/(q ileak) written with ``temper``.
ngspice turns a resistor whose value holds ``temper`` into a behavioural resistor, which is noiseless, so
the ENC row was judged without the 2 q ileak term (about 19 e- of the total at tt). A one-resistor deck
showed it: the input noise equalled that of the load alone. The per-device list of the model's noise runs,
which had no entry for the resistor, first pointed to it.

Fix: the resistor is 2kT/(q ileak) at 300.15 K with tc1 = 1/300.15, so that it scales with T and stays a
plain resistor. The same deck gives exactly 2 q ileak at -40, 27 and 85 C. With the term, the model bench's
channel run reads 123.7 e- at tt, 117.6 e- at ss_cold and 129.5 e- at ff_hot against 122, 116 and 128 e- in
the sign-off run on 21ed53b.

Baseline and gain after an overload
-----------------------------------

After 20 and 50 fC the output baseline is still 4.4 to 5.9 mV and 10.7 to 13.2 mV high 40 us later, where
5 fC leaves under 1 mV (``make record-overload``, csa_amp and feedback_array extracted). While the CSA
output is up, for 12 to 20 us, the drain loop's reference follows it and moves vgr, and the 72 us gate
filter integrates this: vg rises by 10 to 18 mV, peaks 20 to 25 us after the charge and relaxes slowly,
and M3's standing current follows vg into the shaper. A 1 fC charge 10 us after 50 fC reads 13 to 25% low,
because the CSA output is still 0.15 to 0.33 V below its upper limit, where the output cascode leaves
saturation; 20 us after it the gain is back within 1%.

Fix: none made. No row judges it, and a faster gate filter would let the signal move vg.

Supply rejection
----------------

A 10 mV supply sine reached the output attenuated by only 13.6 to 35.3 dB (``make record-supply``), and the
psrr bench read 12.7 to 20.7 dB at 10 Hz (csa_amp and feedback_array extracted). Three paths carried it:
vref, whose 10 uA came from one lvt pfet with its drain on the moving vraw (4.6 mV per 100 mV at tt, 20.7
mV at ss, 1.62 V, 85 C, where that pfet had almost no room), the follower, whose drain sat on vdd, and at
1 MHz the CSA's fold.

vref's current, attempts (a replica_bias and output_buffer deck, schematic):

1. A plain cascode on the mirror, its gate from a diode: 1.12 mV per 100 mV at tt and 5.6 at ss, 85 C.
   In the 0.3 V that vraw leaves there both devices sit where gds/ID is near 1 /V.
2. An amplifier holding the copy's source-drain voltage against vdd: 0.80 and 8.7 mV, with the cascode
   5 mV into triode, because the two taps moved by 29 and 12 mV per volt.
3. An lvt cascode on the reference units: the units fell into triode (11 mV at tt).
4. Regular-threshold reference and copies: 1.14 V of vsg at ss_cold, and the cascode 99 mV into triode.
5. The cascode gate from one lvt diode at a PTAT current: its level moved from 0.11 to 0.19 V over the
   corners, and the cascodes kept 45 to 48 mV.

Fix: six XN0 units with a native cascode set 2.5 uA into an lvt reference with its own cascode, and four
copies give vref's 10 uA. A small amplifier (XE1 to XE5) drives the reference cascode until the reference
drain equals the copies' drain, so the copy is exact at any supply with only two devices in vraw's room.
The cascode gate is a drop of the falling current across XRB plus a small PTAT step (XPVB). With the exact
current XRR is 49 kOhm, because 50 kOhm raised vref by 27 mV at ss, 85 C and left the op-amp's XM6 39 mV of
saturation. vref now moves 0.04 to 0.07 mV per 100 mV of supply (psrr bench, every sign-off corner).

The follower, attempts: an lvt drain cascode on a diode stacked on XM0 took XPB's room (19 to 88 mV at ss,
85 C); a native 0.5 um cascode gated by ib left XM1 only 0.3 to 0.5 V (gain 1.5% low and INL 0.39% at ss with
cap low); a 0.5 um cascode with its drain near 1.4 V passed 1 to 2 mV per 100 mV at ff, 85 C and 1.62 V; the
cascode gate fed from 2/1 pfets moved 7 mV per 100 mV. Fix: a native nfet_03v3_nvt cascode (two 80/0.9)
holds XM1's drain near 1.1 V, from two diodes fed at about 1.25 uA from ib through 8/4 pfets. The baseline
drops by 17 to 101 mV over the corners and crossings, and the 2 fC low point at ss with cap low sits 35 mV
above the sink's saturation.

The CSA's fold, attempts: MP2's cascode gate filter moved from vss to vdd entire, as a regular pfet 40/20:
at ff and -40 C its vsg equals MP4's and the capacitor gave 4.4 pF instead of 6.6; as an lvt pfet 44/20 the
1 MHz rejection fell to 6.4, 4.7 and 6.2 dB at tt, ff_hot and ss, 85 C (from 16.5, 17.9 and 21.0). With the
gate on vdd the fold follows the whole ripple and M1C's output conductance injects it, where before that
current partly cancelled MP1's; each side alone gives about -13 and -11 dB in opposite phase. Fix: the
filter is split, an lvt nfet 35/20 to vss and an lvt pfet 9/20 to vdd, 6.6 pF in all. The CSA output alone
near 1 MHz moves from -24 to -34 dB at tt and from -27 to -41 dB at ss, 85 C.

What is left at 100 kHz and 1 MHz is the CSA's own: its output follows the supply by -16.5 to -30.6 dB at
100 kHz, and its input-referred part is multiplied by the CSA's noise gain of about 30. The rows at those
frequencies stay listed in signoff/pending.

Operating point by Newton
-------------------------

Newton, gmin and source stepping all fail on the closed channel at most corners, and the decks fell back to
2 ms of transient from power-on (36 s at tt, 106 s at ss_cold for one decay run). Attempts:

1. Nodesets from a settled run, on every named node: Newton converges in about 1.5 s, but the basin is a
   few millivolts wide on the CSA input and varies with the corner (the op-amp's nets at one corner, the
   power-on cell's at another), and a second analysis after the first loses the nodesets.
2. A DC sweep of an aid on the array gate, for continuation: 430 s for 150 points.
3. Aids as 1e12 H inductor elements, which short only at DC: every transient stalled on its time step at
   the first picoseconds.
4. Twenty fixed gmin steps in place of ngspice's dynamic stepping: half the time, but the start-up deck's
   bisection fell back to a transient at tt.

Fix: benches/operating_point.spice. Aids hold the array drain on its reference and the array gate at a
searched voltage; each aid is a 1e12 H inductor of two transconductances and a capacitor, and the search
bisects and then takes false-position steps until the drain aid carries under 0.1% of I2. The same aided
operating point serves every later analysis. Tau, gain, ENC and the loop margins read within 0.3% and
0.3 degrees of the transient fallback's figures (single-bench runs at tt, ss_cold and ff_hot).

In the sign-off run on 7415a0b ten of the eighty mismatch samples at ss_cold and 1 nA gave no value: the
search kept the gate as a string of six digits, 10 uV, over which the drain error moves by about 20 pA, more
than 0.1% of the 5 nA I2, so the last steps alternated between two gates. Fix: the search keeps its
numbers as vectors in a plot of its own. Four of the eighty still end without the drain aid under 0.1% of
I2 after 24 steps (signoff sim of the decay bench on 0339f3d), and so does feedback_array's decay run at
ss_cold and 0 nA (``.ci/run`` on a clean clone of 670f42c). A trace of that run's search shows why: at
the same gate voltage, 0.998896 V, separate ops land on two solutions, one with the drain error at +2.43
nA and one at -14.5 nA, depending on the path of their gmin stepping, so the error has no zero that false
position can reach. The two solutions' node voltages show the cause: in the first the gate aid held
1.17 V between its ends, vgr sat at -0.17 V and the CSA output at its rail. The aid's gyrator of 1 nS
with 1 uF keeps the gmin that ngspice hangs on its inner node, so its short was about 1 MOhm per
nanoampere, and gmin stepping could end in the CSA's second rest state. Fix: the gyrator is 1 uS with 1 F,
the same 1e12 H, whose short holds to a microvolt. The three void runs tried again (feedback_array's at
ss_cold and 0 nA, mismatch samples 37 at 0 nA and 22 at 1 nA) end their search in 7 steps and read
1.074, 1.156 and 1.204 us (copies of their decks, not a whole run). A DC sweep of the gate aid, whose points
start from the one before, needed gmin stepping at most of its points in ngspice's hsa mode and was slower
than the separate ops.

In ``.ci/run`` on d724d92 the search of mismatch sample 38 at ss_cold and 1 nA ended at the balance, but one
of its steps, 28 mV below it, failed in gmin and in source stepping and fell back to ngspice's transient op,
so the run was void. The fallback's answer holds the 1e12 H aids open, and that step read a drain error of
2.09 nA where Newton reads 8.61 nA. Attempts, on copies of that run's deck: 500 Newton iterations rather
than 100 (``itl1``) end that step by gmin stepping, but the gisanode configuration's sign-off run then took
2009 s (test decks ran beside it for part of it) against 1655 s for its spec and faults in that
``.ci/run``, since every op spends the 500 in its first, failing Newton run; KLU in place of Sparse
1.3 runs each deck in about 60% of the time to the same figures (tau 1.10161 and 1.00204 us both ways at
ss_cold and tt), but with KLU alone the same step and a step of sample 3 at 0 nA fell back. Fix: KLU with a
gmin factor of 3 rather than 10 (``.option klu gminfactor=3`` in benches/operating_point.spice). Eight
decay decks run side by side (samples 38, 6 and 22 at 1 nA, 3 and 37 at 0 nA, and tt, ss_cold and ff_hot)
all end their search by Newton, in 34 s for the eight against 38 s with KLU alone.
In the next ``.ci/run`` (clean clone of 41e1a91) every noise run stopped at once: ngspice's noise
analysis does not run with KLU. Fix: the noise bench and the model bench's block deck select Sparse 1.3
after the operating point file. The run on 1636836 then ended with exit 0 in 20.9 minutes, ENC at tt
124.17 e- as before.

Replica loop inside the power-on window
---------------------------------------

With the window held open the drain loop read -6.1 / -9.6 degrees at ff_hot and had no settled operating
point at tt and ss_cold (replica_loop_window bench): the 50 nA tail boost raised the loop's crossover and the
gate-filter bypass hung vg's 12 pF on vgr. A resistor in series with the bypass (res_high_po of 160, 400 and
800 um) gave 3.1, 14.1 and 26.1 degrees, because the 12 pF is hidden only above 20 to 80 kHz, while the
boosted loop crosses near 40 kHz.

Fix: the boost and the bypass are gone. Inside the window a buffer (XBA, XBB, an lvt mirror and 0.2 uA from
ibias) drives vg from vgr, so vgr carries only a gate. Its regular-threshold mirror first left XBA 0.11 V at
ss_cold and about 3 mV of offset. The window-state loop reads 65 degrees or more at every corner and
crossing, the normal state 68 degrees or more.

Window length
-------------

The window lasted 200 to 620 us (PTAT timer current, MIM timer, threshold a fraction of vdd). Fix: a PTAT
current into a resistor sets the threshold and a PTAT current charges a 9 pF pfet accumulation capacitor, so
the window goes as R C and follows neither temperature nor supply; the MIM's 15% would have brought the
spread close to the factor of 2 that 200 to 400 us allows. An lvt comparator pair squeezed its drains at
-40 C (836 us at ff_cold against 355 us at ss, 85 C); the pair has a regular threshold. The window reads 217
to 353 us at every corner and crossing (startup bench).

CSA swing at start-up
---------------------

The CSA output swings by up to 139 mV after it first comes within 20 mV of its final value (tt, startup
bench), 42 mV at ff_hot and 18 mV at ss_cold. The CSA leaves the rail only when its own bias is up, about
25 us after the ramp, and by then M2, with vg still high, has pulled the input 0.25 V past its operating
point; the output rings through the band as it comes down. Attempts on the gate buffer's tail: 0.2 uA (125
mV at tt), 55 nA (36 mV at tt, but 63 degrees in the window at ff_hot and 4.5 mV of buffer offset) and 0.11
uA (61 mV). Not fixed: it needs vg within about 50 mV of its final value before the CSA is biased. The row
stays listed in signoff/pending.

Sigma of tau, fourth attempt
----------------------------

XH5 of the I2 reference, a 0.5/2 lvt device, carries about 14% of the reference. As one 4/16 to 8/16
device with more area its current no longer tracks the 1/2 units of its mirror: tau moved by -2 to -6% and
the spread between ss_cold and ff_hot grew from 1.29 to 1.38 (decay bench, csa_amp and feedback_array
extracted). As four stacks of eight 1/2 units (32 um2) the sigma of tau at ss_cold fell from 4.3 to 3.7% at
0 nA (39 of 40 samples), but tau at ff_hot fell to 0.769 us, so I2's temperature shaping would have to be
redone. Not kept; the row stays listed with its four attempts.

Drawing the signal path
-----------------------

Each of feedback_caps, shaper_opamp, shaper_network and output_buffer was drawn with its own configuration,
the block alone extracted and the rest of the channel schematic; figures are from single-bench runs at tt.

- feedback_caps. Met4 wider than 3 um needs 0.4 um to other metal, and the vss shield beside the plates sat
  at 0.35 um (8 errors in KLayout, 28 in Magic); it now keeps 0.4 um. Magic cuts a top plate's contact
  where a via4 lands on it, which left a contact under 0.32 um on Cf; every unit now leaves the via4 site
  free of via3, so the units stay alike. in's exit first added 0.17 fF to out beyond the 3.07 fF that each
  C1 unit carries (0.73 fF without the shield); out's sheet is cut away under the exit, and in to out now
  reads 3.13 fF against 3.06 fF a C1 unit, which keeps the ratio to 0.1%.
- shaper_opamp. The o1 landing beside the Miller capacitor sat 0.35 um from the out trunk, where the
  plate's width asks 0.4 um (1 error in KLayout, 3 in Magic); the trunk moved. XM6 and the 11-finger XM7
  row end on out, where a dummy with its gate off would not be shorted end to end and LVS would count it;
  those ends get a separate dummy island on the rail. The mirror XM3 and XM4 went from three fingers to
  four a side, since three cannot interleave about one centre. The op-amp's unity-gain frequency falls
  from 427 to 397 MHz on the extraction, mostly from 34 fF of wiring on o1; the loop margin reads 86.5
  degrees against 84.6 on the schematic.
- shaper_network. With met4 over each whole MIM unit, Magic adds a met4 to met3 overlap term beside the
  device (about 4 fF across C2, 11 fF on mid and 56 fF on shp), and the channel read 53.3 ns and 89.3 mV/fC
  against 51.0 ns and 94.8 mV/fC on the schematic. Each unit now has a 0.8 um met4 strip down its middle
  (wiring 43 fF instead of 90 fF). A first resizing took the model of sky130_fd_pr__res_high_po_0p35 from
  the kit's plain ngspice library, which is 13% higher than the generic one; signoff's combined library
  maps it onto the generic model at 0.35 um, so that resizing read 45.7 ns. The network was then sized on
  its extraction: a 5.7 um unit, 61.68 um segments and 37.06 um for Ro (Ro Co stays 1.5 tau0), which give
  50.2 ns and 100.0 mV/fC on the extraction.
- output_buffer. Dummy fingers beside the follower's out source with their gates on vss were not dropped by
  LVS (five nfet_01v8 against four); the dummies' gates are on out, so each is shorted end to end and off.
  Gate straps with their own NPC boxes sat under 0.27 um apart, and the implants of neighbouring islands
  under 0.38 um: each island has one NPC box and each row one implant box. The thick-oxide marker of the
  native cascode reached over the tap stripe above it (MV tap against the LV well, under 0.825 um); the row
  keeps 1.2 um above its diffusion for the stripe. The channel's gain at tt moves from 94.52 to 94.15 mV/fC
  with the follower extracted.

Cf on the extraction
--------------------

With all six blocks extracted the decay constant at tt read 1.006 and 1.061 us at 0 and 1 nA against 0.949
and 1.002 us on the schematic, and the decay's step read 53.3 fF of Cf (decay bench, signoff sim). Magic
adds met4 to met3 overlap beside each MIM device, about 3 fF a unit with a full met4 top plate, and on Cf it
is in to out, so it lengthens tau; at ss_cold it would have put the mismatch samples past 1.25 us. The top
plates are now a met4 cross, which leaves 2.6 fF from in to out and 2.2 fF a C1 unit from sum to out, and
every unit is 4.70 um instead of 4.85 um, so Cf with its plate reads 49.3 and 49.8 fF and tau 0.942 and
0.995 us at tt. feedback_array's configuration now extracts feedback_caps as well, since its decay row
rests on Cf.

Transient ops inside the search
-------------------------------

With all six blocks extracted, ``.ci/run`` on a clean clone of b600bb6 voided five runs: two mismatch
samples of the decay bench at ss_cold and 0 nA, the CSA loop at ss_cold and both start-up runs at tt. In each
an op of the operating point search (a step, or the first op, whose only use is the input voltage) failed
in gmin and source stepping and came from ngspice's transient op, while the search still ended at the same
gate as a Sparse 1.3 run and every analysis's own op came from Newton. Copies of the four decks, search
only: Sparse 1.3 with a gmin factor of 3 ends all four without a transient op, but takes about 30% longer
than KLU; KLU with a gmin factor of 2 or 1.5 ends the decay and start-up decks but not the CSA loop deck.
Fix: a transient op leaves the aids open, which a Newton op never does (1e12 H, a few nanovolts across
each), so the search sets aside any op with more than 10 uV across an aid, says so in the log, and tries
the step again off that point, by a growing share of its bracket towards each end in turn. Moving towards
the low end only failed at the CSA loop deck at ss_cold, where six ops in a row below the balance came from
the transient op; moving towards the high end first ends that search after one op set aside (100.6
degrees). The posts count the set-aside lines against
ngspice's transient ops and void a run with one more transient op than set-aside lines, which is the op
that the analyses start from.
