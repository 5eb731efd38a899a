# gisanode measurements

Post commands for the ngspice benches. Each runs from the repository root, reads files that a deck wrote,
prints `name = number` lines on stdout, and exits 1 with a message on stderr when a figure cannot be
decided (missing or malformed file, missing column, NaN, empty window, no pulse, truncated record).
Relative file names are read from `$SIGNOFF_DIR` when it is set.

Every waveform is an ngspice `wrdata` file with a header of names, written after

    set wr_singlescale
    set wr_vecnames

Column names are matched without regard to case.

## pulse

    python -m gisanode.pulse pulse.txt --charges 0.25,0.5,1,1.5,2 --first 20e-6 --spacing 12e-6 \
        --output 'v(out)' --opamp 'v(xch.amp)' --supply 'i(vsupply)' --vdd-node 'v(vdd)'
    # optional: --idle 1e-6 --peak-window 1e-6 --undershoot-window 5e-6 --peaking-charge 1 --power-window 1e-6

Deck: one charge per entry of `--charges` (fC), each delivered in 5 ns from `first + i * spacing`, then

    tran 1n 80u 0 1n
    wrdata pulse.txt v(out) v(xch.amp) i(vsupply) v(vdd)

| figure | meaning |
| --- | --- |
| `gain_mv_fc` | slope of the least-squares line through (0, 0) and the peak amplitudes (mV) against charge (fC) |
| `inl_pct` | largest absolute residual of that line, origin included, in % of the line's value at the largest charge |
| `undershoot_pct` | largest excursion opposite to the pulse, from its baseline, in the 5 us after the largest-charge peak, in % of that peak; zero or negative when the output never crosses its baseline (negative: still on the pulse's side) |
| `peaking_ns` | charge start to the parabola-refined peak of the `--peaking-charge` pulse |
| `power_mw` | magnitude of the mean of vdd times the supply current over `--power-window` before the first charge |
| `opamp_min_v` | lowest op-amp output from the largest charge's start to the end of its undershoot window |

Baselines are time-weighted means over `--idle` before each charge; a pulse's sign is the sign of its largest
excursion, and all pulses must share it. The record must reach 5 us past the largest-charge peak, and that
window must end before the next charge.

## decay

    python -m gisanode.decay decay.txt --start 20e-6 --column 'v(xch.csa_out)' [--nominal 1.0 --within 0.25]

Deck: one small charge at `--start`, `wrdata decay.txt v(xch.csa_out)`, with the record running more than
1.5 time constants past the peak (the 22% point), e.g. 5 us for the 1 us nominal. Prints `tau_us` = (t22 - t60) / ln(60/22), from the interpolated first times
after the peak at which the excursion falls to 60% and to 22% of the peak, and `tau_within` (1 when
|tau - nominal| <= within * nominal, else 0).

## noise

    python -m gisanode.noise noise.txt noise_pulse.txt --charge 1e-15 --start 20e-6 --output 'v(out)'
    # optional: --column onoise_spectrum --idle 1e-6 --peak-window 1e-6 --edge-fraction 0.01

Deck (the noise sweep must span the whole band: at its ends the noise power per decade must be below
`--edge-fraction` of its peak):

    noise v(out) iin dec 50 1e2 1e10
    setplot previous
    wrdata noise.txt onoise_spectrum

and a transient with one charge of `--charge` coulombs at `--start`: `wrdata noise_pulse.txt v(out)`.
Prints `enc_e`, `noise_rms_mv` (the spectrum integrated as power-law segments) and `peak_mv`.

## margins

    python -m gisanode.margins --control path/to/deck.sp --to margins.txt   # prints control lines
    python -m gisanode.margins margins.txt [--threshold-mv 50] [--triode 'xch.xfb.*' ...] \
        [--filter 'xch.xcsa.xr[npcv]' ... --overdrive-mv 100] [--table]

The control lines follow `op` in the deck; for each MOSFET they write a marker and
`print @m.<path>.m<model>[vds] [vgs] [vdsat] [vth] [id]` to the file. A device that ngspice does not find
leaves a marker without values, and the parse fails. ngspice's BSIM4 reports a pfet's vds, vgs and vth
with the sign of an nfet's, so the margin is |vds| - vdsat for both types; a negative vds means source and
drain are swapped. Figures: `devices`, `checked` (not matched by `--triode`), `flagged` (checked and below the
threshold) and `min_margin_mv` over the checked devices; `--table` prints every device instead. Devices
matched by `--filter` are the MOS resistors of bias filters: they are not checked for saturation but flagged
when vgs - vth is below `--overdrive-mv`, and add `filters` and `min_filter_overdrive_mv`. A filter pattern
that matches no device fails.

## startup

    python -m gisanode.startup startup.txt --pair 'v(xch.csa_out)' csa_ref [--pair ...] [--band 2e-3] \
        [--start ramp_end] [--window 'v(xch.por)' 0.9]

Each pair is a signal and the column of its operating-point value. `settle_us` is the latest time after
which every signal stays within the band of its reference, counted from the value of the constant
`--start` column (0 for a signal settled before it); a signal still outside the band at the end fails.
`--window` adds `window_us`, when the signal last falls below the level, and fails if it never rose above
it or is still above it at the end.

## model

    python -m gisanode.model_bench        # a command bench; needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP and signoff's SPICE_USERINIT_DIR

The bench writes two decks into `$SIGNOFF_DIR`, each with the corner's header and netlist after its title,
runs them in ngspice, and fails on any ngspice error, an unfinished transient fallback or a missing output.

| deck | source | what it gives |
|---|---|---|
| blocks.sp | benches/model/blocks.sp | the channel split at the summing node (benches/model/model_probe.spice): the front end into a summing node held at vref, the shaper with a copy of C1 on its own summing node |
| channel.sp | benches/noise.sp | the whole channel: .noise at `out` and a 1 fC pulse, both at 1 nA |

Parameters (gisanode.extract), all from blocks.sp:

| parameter | from |
|---|---|
| Cf, tau, rise | fit of the CSA output after 0.25 fC to the boxed two-pole step, with the gate filter's slow drift beside it |
| C1/Cf, G3/G2 | the current into the held summing node: its fast charge and its exp(-t/tau) tail |
| op-amp gain and GBW | A = -v(amp)/v(sum) in the shaper's AC run; GBW is 10 times the frequency where A falls through 10 |
| RT, tau0, Q | fit of the op-amp output after 20 fC into the summing node to the model's bridged-T with that op-amp |
| Ro Co; follower gain and pole | -3 dB points of v(shp)/v(amp) and v(out)/v(shp) |
| Ct, series white, flicker at 1 MHz and its slope, parallel density | one fit of the front end's input noise with 0.8 and 1.2 pF at the input |
| pedestal | the parallel density less the leakage, counted twice, and 4kT Cf/tau |
| shaper noise | the output noise of the shaper and follower alone |

The capacitance on the shaper's summing node is taken as C1 = (C1/Cf) Cf; the op-amp's input and the wire
are left out. `model.json` in the run folder holds the parameters. Figures: `peak_error_pct` (the model's
1 fC peak against the channel's), `model_peak_mv`, `channel_peak_mv`, `model_peaking_ns`,
`channel_peaking_ns`, `model_enc_e`, `channel_enc_e`, and the parameters.

## recovery

    python -m gisanode.recovery overload overload.txt --output 'v(out)' --input 'v(in)' --csa 'v(xch.csa_out)' \
        --gate 'v(xch.vg)' --window 'v(xch.por)' 0.9 --reference 5e-6 --start 15e-6 --delays 10e-6,20e-6,40e-6
    python -m gisanode.recovery step supply_step.txt --output 'v(out)' --supply 'v(vdd)' --reference 5e-6 \
        --start 15e-6 --times 5e-6,30e-6 --delay 40e-6
    python -m gisanode.recovery ripple supply_ripple.txt --output 'v(out)' --supply 'v(vdd)' --frequency ripple_hz \
        --start 25e-6
    python -m gisanode.recovery brownout brownout.txt --signal out 'v(out)' --signal csa 'v(xch.csa_out)' \
        --signal vg 'v(xch.vg)' --supply 'v(vdd)' --window 'v(xch.por)' 0.9 --dip dip_from dip_to [--band 2e-3]

Decks: design/overload.sp, supply_step.sp, supply_ripple.sp and brownout.sp. Small charges (`--charge`,
1 fC) come at `--reference`, before the disturbance at `--start`, and at each delay after it; a baseline is
the time-weighted mean over the 1 us before a charge or a time, and a gain is a peak as in gisanode.pulse
over the charge. Every small charge must have the sign of the one at `--reference`.

| kind | figures |
| --- | --- |
| overload | `gain_before_mv_fc`; `shift_<delay>us_mv` (baseline before the charge less the one before the overload) and `gain_<delay>us_mv_fc` for each delay; `csa_peak_mv`, `csa_return_us` (back within 10 mV, absent when it never is), `clip_us` (longest time that the input is more than 1 mV off its level), `vg_shift_mv` (largest, signed), `por_max_v`, `restart` (1 when por passed the level, vg moved by more than 50 mV or the CSA output did not come back) |
| step | `gain_before_mv_fc`, `supply_step_mv` (at the supply column), `shift_peak_mv` (largest, signed, before the last charge), `shift_<time>us_mv` for each of `--times`, `gain_<delay>us_mv_fc` |
| ripple | `supply_mv`, `out_mv` (amplitudes at the frequency of the constant column, fitted beside an offset and a slope over the whole periods from `--start`), `rejection_db` = 20 log10(supply_mv / out_mv); the two halves of the periods must agree within 10% |
| brownout | `supply_min_v`, `<name>_settle_us` for each `--signal` and `settle_us`, the largest (from the supply's return until the signal stays within `--band` of its mean over the 5 us before the dip; fails when one has not settled at the end), `por_max_v`, `window_opened` and `window_us` (when the window last closed) |
