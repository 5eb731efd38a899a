Design review
=============

The channel's architecture was reviewed before design work by reviewers who had no part in it. They
worked concrete cases by hand and reported nine faults, each with its failing case. The table keeps the
result and the test or run that covers each fault. "Sign-off run" is the whole ``signoff run`` on
revision 45896ed (schematic); anything not run yet is said so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With vref at 0.33 V the op-amp output must fall about 0.47 V at 2 fC at ff_hot, below ground, so
       gain and INL fail above 0.85 fC.
     - fatal
     - Summing node and vref near 1 V with an NMOS input pair; M3 runs saturated from the summing node
       into the CSA output.
     - ``pulse.opamp_min_v`` at every corner (lowest 0.58 V at ff_hot, sign-off run), and the gain and
       inl rows, met at every corner.
   * - F2
     - A PMOS output follower and a PMOS input pair have no headroom at ss_cold (1.62 V, pfet_01v8
       threshold up to 1.15 V when cold).
     - fatal
     - NMOS follower (nfet_01v8_lvt) from the 1 V shaper level, NMOS input pair.
     - The gain and inl rows at ss_cold (met, sign-off run), and ``make margins`` (saturation margin of
       every transistor at every corner, doc/results). At ss_cold one bias source of csa_amp (XMP5) is
       43 mV into triode; every other checked device keeps at least 76 mV at ss_cold and 116 mV at
       the other corners.
   * - F3
     - tau0 = 34 ns gives 50 ns only for an ideal impulse; the charge pulse, CSA rise, op-amp and
       follower add 6 to 9 ns.
     - serious
     - tau0 about 28 ns and Ro Co about 39 ns, tuned on the whole-channel pulse bench.
     - The function_typical row (50.3 ns at tt) and the function row (41.8 to 60.1 ns), sign-off run.
   * - F4
     - The shaper loop has a noise gain of about 12; at 500 MHz GBW the undershoot reaches 2% and the
       peak moves by 4%.
     - serious
     - Op-amp GBW at least 1 GHz at ss_cold with 60 degrees of phase margin.
     - The shaper_stability row (75.8 degrees or more), ``shaper_loop.gbw_mhz`` (1117 MHz at ss_cold)
       and the undershoot row, sign-off run. The model carries the measured GBW, and the model_agreement
       row holds its peak within 0.3% of the transistors' at every corner (sign-off run on 10506ea).
   * - F5
     - The kit's nfet_01v8 flicker noise falls as f^-0.84, so the 1/f weighting is about 41, not 3.6,
       and ENC reaches 105 to 160 e- with the first sizing.
     - serious
     - ENC budget of 115 e- with 90 e- from 1/f; input device sized from a .noise sweep of W, L and
       current at constant power.
     - The enc row at every corner (104 to 118 e-, sign-off run; the 100 e- stretch row is missed), and
       ``make input-sweep`` (design/results/input_sweep.csv).
   * - F6
     - Cf moves +15.8% at ss_cold and -14.3% at ff_hot, the 0.25 fC decay reads 4% long, and a 10 V
       Early voltage of the I2 source moves tau the same way, so tau leaves 0.8 to 1.2 us.
     - serious
     - tau centred at 0.96 to 0.98 us at tt; I2 from long 0.42/20 units (four at the output, 52 at
       the reference); feedback units 2/10 in deep weak inversion.
     - The tau and tau_mismatch rows, both missed at the extreme corners and listed in signoff/pending,
       and ``make decay-ibias`` (tau moves 2% for 2% of ibias at every corner, doc/results).
   * - F7
     - The peak is 0.481 k Q / C2; with C2 = 92 fF the gain reaches 118 mV/fC at ff_hot.
     - serious
     - Gain centred at 97 to 98 mV/fC at tt.
     - The gain row, 83.6 to 106.5 mV/fC over the corners (sign-off run).
   * - F8
     - The output pulse is negative-going, so a bench that looks for undershoot below the baseline finds
       the pulse edge or nothing; M3 short of 5 units gives a 2.5% tail read as 0%.
     - serious
     - Every pulse figure takes its sign from the peak and its baseline from an idle window before the
       pulse; undershoot is the largest excursion opposite to the peak within 5 us.
     - tests/test_pulse.py (synthetic pulses in both polarities, empty windows, garbled input), and the
       planted fault pole_zero_short. The fault raises the undershoot from 0.46 to 0.70% to 1.52 to 1.73%
       but not past the 2% limit, so the row does not catch it; it is listed in signoff/pending.
   * - F9
     - An operating point from ngspice's transient fallback leaves vg at a fraction of its value behind
       the slow filter with no error; a filter above about 180 us fails start-up at ss_cold.
     - serious
     - Every deck voids its run when vg and vgr differ by more than 0.1 mV; the filter is 50 to 100 us
       at tt. Since the drain loop, Newton fails at -40 C and the decks allow a 2 ms fallback from
       power-on (doc/failures.rst), which leaves vg within the check.
     - The vg check in every deck, the log check in every post command, which refuses a fallback that
       did not finish (tests/test_runlog.py), and the startup row.

Second round
------------

The first landing met every row at tt and all but the decay constant at the corners. A second review
of the first landing, with single-bench runs on a copy (schematic), found faults G1 to G5 and the three
findings after them. The drain loop that answers G1 and G4 changed the architecture, so its plan was
reviewed in turn by a reviewer who had no part in it and got only the specification, the architecture
and the netlists. That review built the plan's loop on a copy and found R1 to R7. Figures in the last
column come from the sign-off run on revision 21ed53b (csa_amp and feedback_array extracted, the other
blocks schematic), unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With the array drains held 0.1 V above its gates by a stand-in, tau spans 0.772 to 1.275 us,
       1.65 against the 1.5 that 0.8 to 1.2 us allows; M2's own capacitance and the kit's ratio F
       both move with temperature.
     - fatal
     - Drain loop, I2 shaped by a falling part and a PTAT-over-resistor part, 2 nA pedestal
       (doc/failures.rst, four recorded attempts).
     - The tau row at every corner, 0 and 1 nA: 0.830 to 1.135 us; ``make decay-corners`` and
       ``make crossings`` (doc/results).
   * - G2
     - A threshold difference is divided by n UT, so the sigma of tau is 30% larger at -40 C; near 5%
       at ss_cold in the first landing.
     - fatal
     - I2 from stacks of four 0.42/20 units (0.6% against 2.4% for single units); ss_cold nominal at
       1.09 / 1.14 us.
     - tau_mismatch at ss_cold (1.0 at 0 and 1 nA, met) and tau_sigma beside it (4.3 and 4.5%, missed and
       listed in signoff/pending).
   * - G3
     - INL at ff_hot reads 1.05% at 0 nA with the array saturated, 0.42% at 1 nA, with M2 resting at
       Vds = 0.
     - serious
     - 2 nA PTAT pedestal out of the input (XPED), so M2 always carries current; its capacitance term
       falls from -10 to -1 fF.
     - The inl row at every corner, 0 and 1 nA: 0.07 to 0.22%.
   * - G4
     - The loop has two high-impedance nodes (array drain, vgr); a plain sense stage crosses at 0.35 to
       1 MHz with 4 to 10 degrees; the landed probe broke a loop outside it.
     - serious
     - 1 pF Miller capacitor from vd to vgr, sense gm about 0.15 uS (10 nA tail), probe at the sense
       output, vg probe kept as pm_vg_deg.
     - replica_stability (pm_deg at the sense output) at every corner, pm_vg_deg beside it, and the
       startup row.
   * - G5
     - Any capacitance from the input to a net that follows the CSA output adds to Cf; 2.5 fF takes the
       gain at ss_cold from 83.6 to 80.0 mV/fC.
     - serious
     - The input runs on metal 3 over a grounded metal 2 shield in both drawn blocks; wire loads kept
       for the routes between blocks.
     - Extracted coupling from in to vd 0.026 fF, to vg 0.41 fF, to csa_out and vgr none (Magic,
       capacitance only), and the gain row on the extracted core.
   * - tau at ff_hot
     - With the diode array the units sit at 48 mV of Vds at ff_hot, unsaturated, and tau reads
       0.66 us.
     - serious
     - The drain loop holds the drains 140 mV (PTAT) above the CSA output.
     - The tau row at ff_hot (0.830 / 0.883 us).
   * - XMP5
     - The CSA's bias source is 43 mV into triode at ss_cold.
     - serious
     - XMNA 20/1 and XMNB 40/2 below it.
     - ``make margins`` at every corner and crossing (doc/results/margins_*.txt, schematic): XMP5 keeps
       its margin; the new falling-current generator and two devices at ss and 85 C miss 50 mV and are
       listed in signoff/pending.
   * - pole_zero_short
     - The planted fault (M3 a quarter short) raises the undershoot to 1.52 to 1.73%, under the 2% limit,
       so the undershoot row does not catch it.
     - serious
     - None; the design is not weakened to catch it. The fault now shortens M3 in the schematic and the
       layout alike (30 of 40 units).
     - Listed as a miss in signoff/pending; the faults check runs it.
   * - R1
     - A VGS/R flat part of I2 moves with the resistor corner, which the kit ties to the MIM corner, so it
       pushes tau out at the crossings: 0.72 to 0.78 us at ss with cap low.
     - serious
     - The flat part is 11% of I2 and falling, and a PTAT-over-resistor part (a fifth of I2) is taken
       out, so I2 rises with the resistor corner and works against the MIM.
     - ``make crossings`` (doc/results/crossings.txt); misses are listed under crossings in
       signoff/pending.
   * - R2
     - A tau target of 0.96 to 0.99 us at tt leaves no room for the 1 nA row at ff_hot.
     - serious
     - The spread now fits with 3.7% to spare at ff_hot and 5.4% at ss_cold (attempt 4).
     - The tau row, and ``make decay-ibias``.
   * - R3
     - The operating point has a railed state (CSA output at the rail, array off), and start-up at
       ss_cold escapes it only through M2 as a follower, after 1.19 ms.
     - serious
     - XK1 to XK3 pull vgr to vdd while the CSA output is within a threshold of vdd. Start-up is then
       slewed by the sense tail and misses 1000 us (1677 us at tt); listed in signoff/pending.
     - The startup row at every corner; the operating-point runs of doc/failures.rst.
   * - R4
     - A compact 100 nA sense pair gives 1.22 uS and 37 degrees at ff_hot.
     - serious
     - 10 nA tail and 0.42/4 nfet_01v8 pair, about 0.15 uS.
     - replica_stability at every corner.
   * - R5
     - res_high_po has a positive temperature coefficient here, so Vs reaches 219 mV at ff with cap high.
     - minor
     - Rs of 140 kOhm (Vs 140 mV at tt).
     - The crossing runs (Vs is not printed by a bench; the margins deck prints ref).
   * - R6
     - The plan's per-unit capacitance term predicts an effective Cf far below the step's.
     - minor
     - The shaping was taken from closed-loop decay runs over temperature, not from the unit study.
     - ``make decay-corners``.
   * - R7
     - The pedestal adds its own shot noise and a matching rise in M2's, about 2q 2 nA in all.
     - minor
     - Accepted; the ENC row keeps its margin.
     - The enc row at every corner.

Model and records
-----------------

Building the model and its records brought up the faults below. Figures come from the sign-off run on
revision 10506ea (csa_amp and feedback_array extracted, the other blocks schematic) or from the record
named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - shot noise
     - The noise bench's leakage resistor was written with ``temper``, which ngspice turns into a
       noiseless behavioural resistor, so the enc row was judged without 2 q ileak (about 19 e- in
       quadrature at tt).
     - serious
     - The resistor is set at 300.15 K and scales with T through tc1 (doc/failures.rst).
     - tests/test_shot_noise.py (2 q ileak at -40, 27 and 85 C for 1 and 10 nA; the old line fails it),
       and the enc row.
   * - model tau
     - The model's tau is the pole of a fit that carries the gate filter's slow drift beside it, 1.10 us
       at tt, where the decay bench reads 1.00 us from its 60% and 22% crossings. A 1 fC step decays
       with a local time constant of 1.5 us at its start, since M2's forward current saturates.
     - minor
     - The front end is stepped by 0.25 fC, and the model takes tau only for the pole-zero tail, whose
       cancellation depends on C1/Cf and G3/G2, both measured. The records print both figures.
     - doc/results/leakage_tt.txt, model_agreement.
   * - tau against leakage
     - Above 1 nA the transistors' tau rises: 1.07, 1.22 and 1.26 us at 2, 5 and 10 nA (tt), while the
       model holds it flat. The specification judges tau at 0 and 1 nA only.
     - minor
     - None in the circuit; the datasheet gives the curve.
     - ``make record-leakage`` (doc/results/leakage_tt.txt, transistors beside the model).
   * - bridge_two_units
     - The planted fault builds C2 from two MIM units. In the model bench at tt (a run on a patched
       copy) the model's peak falls from 95.0 to 59.1 mV at 1 fC (the channel's from 95.2 to 59.2 mV),
       tau0 rises from 27.6 to 39.0 ns, Q falls from 0.741 to 0.526 and the peaking time grows from 51.5
       to 65.3 ns; the agreement stays at 0.1%.
     - fatal if made
     - None needed: the gain row catches it at every corner.
     - The faults check of the sign-off run (fails = spec:gain).
   * - Datasheet claims
     - Dips, undershoot, tau's charge, ibias tolerance and out's rest level cited older circuits or left
       out conditions.
     - minor
     - Restated from runs on ba972bd.
     - ``make record-brownout``, ``make decay-ibias``, the pulse bench.


Start-up repair
---------------

The start-up repair was reviewed as a plan by one reviewer who had no part in it and read only the
specification, the plan and the netlists of revision 28feb6b (H1 to H4; H3 and H4 belong to the row of
channels, which is not built yet). S1 to S3 come from the project's own runs on that revision. Figures
for the repair come from the sign-off run on b64fd99 (csa_amp and feedback_array extracted), from the
records named, or from ``make margins`` (schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Start-up slewed by the sense tail: runs of 6 ms from power-on settled after 1.12, 1.68 and
       2.16 ms at ss_cold, tt and ff_hot (10 us ramp) and 1.93 to 2.12 ms from the start of a 1 ms ramp.
       The kick held vg at the rail and the 10 nA tail pulled it down at about 0.8 V/ms.
     - fatal
     - A power-on window in which the tail is raised, the gate and vref filters are bypassed and vgr is
       clamped to the CSA output (doc/failures.rst, attempt 3): 414, 724 and 304 us at tt, ss_cold and
       ff_hot, and 4, 373 and 132 us from the end of a 1 ms ramp (sign-off run on b64fd99); 492 us at
       most at the crossings.
     - The startup row and the project's startup_slow_ramp row at every corner; ``make crossings``.
   * - S2
     - The pedestal's noise: the model of the sign-off run on 10506ea put ENC at 122.8 e- at tt and
       110.4 e- with the pedestal set to zero, so the pedestal and its sink cost about 12 e-.
     - minor
     - None; the enc row keeps 20 e- or more of margin. The pedestal keeps M2 away from Vds = 0.
     - ``make record-noise-sources`` (doc/results/noise_sources.txt, ENC by source at each corner).
   * - S3
     - tau rises with leakage above the 1 nA that the specification judges: 1.065, 1.22 and 1.26 us at
       2, 5 and 10 nA at tt.
     - minor
     - None in the circuit; the datasheet states the leakage at which tau leaves 0.8 to 1.2 us.
     - ``make record-leakage`` (doc/results/leakage_tt.txt).
   * - H1
     - XRV, the filter resistor of M1C's gate, kept 13 mV of overdrive at ff_hot (well at vdd), about
       70 MOhm, so vc1 charged 6.7 pF over some 600 us and the CSA stayed at the rail.
     - fatal
     - XRV is an lvt pfet, 0.50 V of overdrive or more at every corner and crossing; vc1 settles 60 us
       after the ramp. Every filter resistor keeps at least 113 mV (XRN at ss_cold).
     - ``make margins`` (filter resistors flagged below 100 mV), vc1 and the other filtered bias nodes
       among the startup bench's settle nodes, csa_amp's own configuration (DRC, LVS, its row).
   * - H2
     - A slew aid keyed on the drain error fires on signals, and a sink on vgr above I2 after 5 fC or
       more restarts the channel; the old kick fired on about 28 fC at ss_cold.
     - serious
     - Every start-up aid is gated by the power-on window; outside it the kick is held off and the largest
       error-driven sink on vgr is the sense tail, 0.49 to 0.50 of I2 (make margins).
     - ``make record-overload`` (5, 20 and 50 fC, doc/results/overload.txt), ``make record-brownout``,
       the replica_stability row.


Fourth round: supply rejection, the start-up aids, run time
-----------------------------------------------------------

The plan for supply rejection, the window state and the run time was reviewed by one reviewer who had no
part in it and read the specification, the plan and the netlists of revision f8efec1 (K1 to K3). The
figures before come from that review's decks and from the psrr bench's first runs; the figures after come
from the sign-off run on 7415a0b (csa_amp and feedback_array extracted, the other blocks schematic) unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - vref's 10 uA came from one lvt pfet whose drain swung with vdd: vref moved 4.6 mV per 100 mV of
       supply at tt and 20.7 mV at ss, 1.62 V, 85 C (schematic), and the op-amp output follows vref.
     - serious
     - A cascoded mirror with an error amplifier that holds the reference drain on the copies' drain
       (doc/failures.rst, Supply rejection): vref moves 0.054, 0.071 and 0.038 mV per 100 mV at tt,
       ss_cold and ff_hot (psrr bench).
     - The project's psrr_vref row at every corner; ``make crossings`` runs the psrr bench at the crossings
       (not run on this revision).
   * - K2
     - A vref line shared by a row of channels carries each op-amp's input kick to its neighbours.
     - serious
     - Belongs to the row of channels, which is not built: each channel will make its own vref.
     - The row's crosstalk row with a 2 fC and an overload aggressor, once the row is built; until then
       nothing covers it.
   * - K3
     - Inside the power-on window the tail boost and the gate-filter bypass made the replica loop unstable:
       -6.1 and -9.6 degrees at ff_hot and no settled operating point at tt and ss_cold
       (replica_loop_window bench).
     - serious
     - The boost and the bypass are gone; inside the window a buffer drives vg from vgr. The window-state
       loop reads 65.1 degrees or more, the normal state 68.1 or more. The CSA output still swings by up
       to 139 mV at tt after it first comes within 20 mV of its final value (listed in signoff/pending).
     - The project's replica_stability_window, csa_swing, startup_fast, window and startup_slow_ramp rows
       at every corner.
   * - Supply paths
     - vdd to out read 20.1, 23.2 and 16.5 dB of rejection at 10 Hz, 100 kHz and 1 MHz at tt: the
       follower's drain on vdd, vref, and at 1 MHz the CSA's fold.
     - serious
     - The follower's drain held by a native cascode, vref as K1, and the CSA's cascode gate filter split
       between vss and vdd (an lvt nfet 35/20 to vss and an lvt pfet 9/20 to vdd, not the whole filter to
       vdd, which cost 10 dB at 1 MHz). Now 49.3, 41.8 and 26.4 dB at tt; 47.6, 30.2 and 20.3 dB at
       ss_cold; 46.3, 34.7 and 29.0 dB at ff_hot. The rows at 100 kHz and 1 MHz are missed at ss_cold and
       ff_hot by the CSA's own rejection and are listed in signoff/pending.
     - The project's psrr_low, psrr_mid and psrr_high rows at every corner. ``make record-supply`` on
       aa6c934: the 100 mV step moves the baseline by 0.03 to 0.20 mV after 30 us (8.6 to 11.4 mV before).
   * - Run time
     - Every bench fell back to 2 ms of transient from power-on for its operating point; ``.ci/run`` took
       32 minutes on f8efec1.
     - minor
     - An aided operating point searched by separate ops (benches/operating_point.spice), no transient
       fallback: a decay run at tt takes about 70 s, and the 82 decay runs at ss_cold 12 minutes on 8
       cores (signoff sim on 0339f3d). The models configuration's whole run took 44 minutes on 7415a0b.
       Since then the pulse and decay benches are shorter, and the decks solve with KLU and a gmin factor
       of 3, which also ended the one search step that had fallen back to a transient: ``.ci/run`` took
       20.9 minutes on a clean clone of 1636836, the gisanode configuration 903 s for its rows and 284 s
       for its faults.
     - ``.ci/run`` on a clean clone of 1636836 with an empty HOME (exit 0, 20.9 minutes), and of ef81850
       with six blocks extracted and six analog configurations (exit 0, 26.0 minutes).

Drawing the signal path
-----------------------

The third round of the review found no fault in the plan to draw feedback_caps, shaper_opamp,
shaper_network and output_buffer. Their extraction brought up the cases below. Figures are from
single-bench runs at tt (``signoff sim``) with the named blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Cf's plate
     - With full met4 top plates Magic adds about 3 fF of met4 to met3 beside each MIM unit; on Cf it runs
       from in to out, so the decay's step read 53.3 fF and tau 1.006 and 1.061 us at 0 and 1 nA (all six
       blocks extracted) against 0.949 and 1.002 us, enough to push the slow and cold mismatch samples past
       1.25 us.
     - serious
     - Top plates drawn as met4 crosses and the units made 4.70 um, so Cf with its plate reads 49.3 and
       49.8 fF and tau 0.942 and 0.995 us. feedback_array's configuration extracts feedback_caps too.
     - The tau, tau_mismatch and tau_sigma rows of the models configuration and the tau row of
       feedback_array's, all with the drawn capacitors.
   * - Network plates
     - The same overlap over the network's units (4 fF across C2, 11 fF on mid, 56 fF on shp) moved the
       peaking time from 51.0 to 53.3 ns and the gain from 94.8 to 89.3 mV/fC (shaper_network extracted).
     - minor
     - Met4 strips over the units, and the unit, RT and Ro sized on the extraction: 50.2 ns and
       100.0 mV/fC with the network extracted, 51.4 ns and 99.4 mV/fC with all six blocks.
     - The function, function_typical and gain rows of the models configuration and of shaper_network's,
       feedback_caps' and output_buffer's configurations.
   * - Op-amp wiring
     - 34 fF of wiring on o1 lowers the op-amp's unity-gain frequency from 427 to 397 MHz.
     - minor
     - None needed: the loop margin reads 86.5 degrees against 84.6 on the schematic.
     - The shaper_stability row of the models configuration and of shaper_opamp's configuration.
