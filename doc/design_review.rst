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
       and the undershoot row, sign-off run. The model_agreement row is not built yet.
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
     - Every deck voids its run on the fallback or when vg and vgr differ by more than 0.1 mV; the
       filter is 50 to 100 us at tt.
     - ``optran`` with a zero step in every deck, which turns the fallback into an error, the vg check
       in every deck, the log check in every post command (tests/test_runlog.py), and the startup row,
       414 to 503 us (sign-off run).
