# gisanode

gisanode is one readout channel for a silicon-drift-detector anode on SKY130: a charge-sensitive amplifier
(CSA) with a 50 fF feedback capacitor, a replica-biased weak-inversion feedback transistor that holds a
1 us decay constant, a pole-zero network that tracks it, a Q = 0.707 bridged-T shaper with 50 ns peaking
and an NMOS source follower. It converts 100 mV/fC into 2 pF and aims at 150 e- rms ENC with 0.8 pF at the
input. Every block is a hand-written SPICE subcircuit on the kit's devices.

```
 in ──┬──────── csa_amp ───────┬── csa_out ──┬── C1 (20 units) ──┬── sum ── shaper_opamp ── Ro Co ── output_buffer ── out
0.8 pF│  folded cascode        │             └── M3 (40 units) ──┘   vref near 1 V, bridged-T feedback
      ├── Cf (1 unit) ─────────┤
      ├── M2 (2 units) ────────┤
      └── pedestal 2 nA        └── M2' array (32 units), drains 140 mV above csa_out ── vgr ── 72 us low-pass ── vg
 ibias (PTAT) ── replica_bias ── block bias currents, I2 into the array drain, drain sense loop, vref
 vdd ── power_on ── por, porb: the power-on window that gates the start-up aids
```

## Results

The figures come from the gisanode configuration's run in `.ci/run` on a clean clone of revision ef81850
with an empty HOME (2026-12-24, 8 cores). csa_amp, feedback_array, feedback_caps, shaper_opamp,
shaper_network and output_buffer are simulated from their extracted layout (capacitance only),
replica_bias and power_on from the schematic with junction areas, and the routes between blocks as
estimated wire loads. Where two values are given they are at 0 and 1 nA of leakage.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ENC, 1 nA (e- rms) | at most 150 (stretch 100) | 124.3 | 118.0 | 130.2 |
| decay constant (us) | 0.8 to 1.2 | 0.94 / 1.00 | 1.06 / 1.11 | 0.84 / 0.89 |
| mismatch yield of tau at ss_cold | at least 0.95 | | 40 of 40 / 40 of 40 within | |
| sigma of tau at ss_cold (%) | at most 3.5 (project row) | | 5.03 / 5.37 (40 samples each) | |
| gain (mV/fC) | 80 to 120 | 98.9 / 98.4 | 89.7 / 89.5 | 105.0 / 104.2 |
| INL (% of full scale) | at most 1 | 0.14 / 0.08 | 0.11 / 0.09 | 0.23 / 0.13 |
| undershoot after 2 fC (% of peak) | at most 2 | 0.25 / 0.27 | 0.51 / 0.38 | 0.20 / 0.20 |
| power (mW) | at most 4 at tt | 3.16 | | |
| peaking time (ns) | 45 to 55 at tt, 30 to 80 | 51.2 / 51.3 | 60.8 / 60.9 | 43.2 / 43.2 |
| CSA open-loop gain (dB) | at least 70 | 79.2 | 78.7 | 77.4 |
| CSA loop phase margin (deg) | at least 60 | 96.4 | 100.6 | 93.7 |
| shaper loop phase margin (deg) | at least 60 | 86.5 | 95.6 | 81.2 |
| replica loop phase margin (deg) | at least 60 | 70.4 / 69.0 | 70.7 / 68.8 | 69.2 / 68.1 |
| replica loop margin in the power-on window (deg) | at least 60 (project row) | 67.7 / 69.3 | 69.6 / 71.5 | 65.1 / 66.6 |
| start-up settling after a 10 us ramp (us) | at most 1000, and 500 (project row) | 285 | 356 | 244 |
| start-up settling after a 1 ms ramp (us) | at most 500 (project row) | 105 | 14 | 28 |
| power-on window (us) | 200 to 400 (project row) | 282 | 353 | 227 |
| CSA swing after it first comes within 20 mV (mV) | at most 20 (project row) | 139 | 17.9 | 35.6 |
| vdd to out, 10 Hz / 100 kHz / 1 MHz (dB) | at least 40 / 40 / 30 (project rows) | 49.3 / 41.4 / 26.1 | 47.6 / 30.0 / 20.0 | 46.2 / 34.4 / 28.9 |
| vref per 100 mV of vdd (mV) | at most 0.3 (project row) | 0.054 | 0.071 | 0.039 |
| model against transistors, 1 fC peak (%) | at most 5 | 0.26 | 0.01 | 0.48 |

Every row of the specification is met at every corner, and all 80 mismatch samples are within 25% of
1 us. signoff/pending lists the sigma of tau, the supply rejection at 100 kHz and 1 MHz, the CSA swing at
start-up and the planted fault that no row catches, each with its figures and recorded attempts. With
the six blocks drawn the gain sits nearer 100 mV/fC (the network was sized on its extraction), and the
sigma of tau reads 5.0 and 5.4% against 4.4 and 4.6% with two blocks extracted (1636836); the cause of
that rise was not studied. `make margins` shows no device under 50 mV of saturation at any corner or
crossing (doc/results/margins_*.txt, schematic, before the blocks were drawn). The crossing corners were
last run whole (`make crossings`, doc/results/crossings.txt) before the supply and window changes, so that
record is not of this revision, and `make record-supply` on aa6c934 (two blocks extracted) shows the
100 mV supply step moving the baseline by at most 0.2 mV after 30 us (doc/results/supply.txt). The six
analog configurations pass whole (DRC, LVS, extraction and their row). The planted faults are four: M3 a
quarter short (not caught, listed), C2 of two units in schematic and layout (caught by the gain row), the
pole-zero gates strapped to vgr in feedback_array's layout (caught by LVS) and, in feedback_caps' layout,
the C1 unit under Cf strapped to Cf's top plate (caught by LVS). The whole `.ci/run` of ef81850 took 26.0
minutes on 8 cores on a clean clone with an empty HOME and ended with exit 0; its gisanode configuration
spent 1162 s on the rows and 326 s on the two faults. doc/datasheet.rst gives the
ports, the table of every row at every corner, the curves, the recovery records, the model's parameters
and the design notes.

## Use

Two commands set up a fresh machine and run the design. Both build a Python virtual environment in `.venv`
from requirements.txt first.

| Command | What it does |
|---|---|
| `make tt` | runs the whole channel at tt (pulse, noise and decay benches) and prints its main figures |
| `make test` | runs the tests of the measurement code |

ngspice, Magic, netgen, KLayout and the SKY130 kit under `$PDK_ROOT` must be installed, and so must
`signoff`, the sign-off tool this project needs. gdstk comes from pip into the virtual environment. Other targets: `make tables` (gm/ID tables), `make input-sweep` (input device noise
sweep), `make margins` (saturation margin of every transistor at each corner and crossing),
`make decay-ibias`, `make decay-corners` (decay constant, step feedback capacitance and resistance over
process and temperature), `make crossings` (each block's short benches at the crossing corners),
`make layout` and `make layout-png` (GDS of the drawn blocks and their pictures), `make signoff` (the
whole sign-off run), `make plots` and `make spec-table` (the datasheet's curves and table from the last
sign-off run's folders), and the records that use the model beside transistor runs: `make record-transfer`
(0 to 2 fC in 0.1 fC steps), `make record-enc` (ENC against detector capacitance and peaking time),
`make record-leakage` (tau and ENC from 0 to 10 nA), `make record-line` (the 5.9 keV line width),
`make record-noise-sources` (ENC by noise source at each corner), `make record-overload` (1 fC charges
after 5, 20 and 50 fC), `make record-supply` (a 100 mV supply step and supply ripple at 100 kHz and 1 MHz)
and `make record-brownout` (the supply down to 1.1 V and to 0 V for 50 us). The results of these targets
are kept in doc/results.

## Sign-off

`signoff run signoff/gisanode.toml` judges every row of the specification at tt, ss_cold and ff_hot.
signoff/csa_amp.toml, feedback_array.toml, feedback_caps.toml, shaper_opamp.toml, shaper_network.toml and
output_buffer.toml judge the six drawn blocks on their own: DRC in KLayout and Magic, LVS in netgen,
capacitance extraction and one row of the specification with that block extracted (feedback_array's with
feedback_caps extracted too, since its decay row rests on Cf). Only a last
line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is the project's one list of unmet rows and unbuilt parts. `.ci/run` installs what
it needs, runs the tests and then `signoff run` on each configuration in signoff/.

## Contents

| Folder | Contents |
|---|---|
| cells | one subcircuit a file: csa_amp, feedback_array, feedback_caps, replica_bias, power_on, shaper_opamp, shaper_network, output_buffer, and the parent channel |
| benches | ngspice decks for the sign-off benches and their fixtures; benches/model holds the model bench's split channel |
| gisanode | measurement code that turns the decks' waveforms into figures, and the pulse and noise model with its extraction code and bench |
| tests | tests of the measurement code; tests/cases holds inputs written by the project, tests/faults the planted faults |
| layout | one gdstk script a drawn block (csa_amp, feedback_array, feedback_caps, shaper_opamp, shaper_network, output_buffer), their shared primitives, and the picture script |
| design | gm/ID tables and their generator, the input device sweep, the margins deck generator, the plots, the records and the table generator, and the configurations of the crossing, temperature, margins and record runs |
| doc | datasheet, design review, design failures, recorded results and plots |
| signoff | the configuration, the copy of the locked limits and the pending list |
