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

Fix: not made yet. I2 needs a temperature coefficient of about two thirds of PTAT (a PTAT part plus a
flat part) so that R is flat, and the tau row stays pending at the extreme corners until then. With the
native units now used, the array also sits at only 48 mV of Vds at ff_hot (margins run), so it is not
saturated there; its drains need a level shift above its gates.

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
