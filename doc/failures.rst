Design failures
===============

Each note gives what failed while the channel was built, its cause and the fix. Figures are from the
schematic.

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
flat part) so that R is flat, and the tau row stays pending at the extreme corners until then.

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
