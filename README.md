# gisanode

gisanode is one readout channel for a silicon-drift-detector anode on SKY130: a charge-sensitive amplifier
(CSA) with a 50 fF feedback capacitor, a replica-biased weak-inversion feedback transistor that holds a
1 us decay constant, a pole-zero network that tracks it, a Q = 0.707 bridged-T shaper with 50 ns peaking
and an NMOS source follower. It converts 100 mV/fC into 2 pF and aims at 150 e- rms ENC with 0.8 pF at the
input. Every block is a hand-written SPICE subcircuit on the kit's devices.

```
 in ──┬──────── csa_amp ───────┬── csa_out ──┬── C1 (20 units) ──┬── sum ── shaper_opamp ── Ro Co ── output_buffer ── out
0.8 pF│  folded cascode        │             └── M3 (20 units) ──┘   vref near 1 V, bridged-T feedback
      ├── Cf (1 unit) ─────────┤
      └── M2 (1 unit) ─────────┤
                               └── M2' array (32 units, diode) ── vgr ── 75 us low-pass ── vg (gates of M2 and M3)
 ibias (PTAT) ── replica_bias ── block bias currents, I2 into vgr, vref
```

## Results

All figures come from the schematic with junction areas and estimated wire loads, from one whole run of
`signoff run signoff/gisanode.toml` on revision 45896ed (2026-12-23). Where two values are given they are
at 0 and 1 nA of leakage.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ENC, 1 nA (e- rms) | at most 150 (stretch 100) | 110 | 104 | 118 |
| decay constant (us) | 0.8 to 1.2 | 0.99 / 0.93 | 1.27 / 1.15 | 0.66 / 0.66 |
| mismatch yield of tau at ss_cold | at least 0.95 | | 0.43 / 0.95 | |
| gain (mV/fC) | 80 to 120 | 96.6 / 94.2 | 84.7 / 83.6 | 106.4 / 102.9 |
| INL (% of full scale) | at most 1 | 0.58 / 0.19 | 0.31 / 0.09 | 0.94 / 0.42 |
| undershoot (% of peak) | at most 2 | 0.60 / 0.46 | 0.70 / 0.53 | 0.47 / 0.50 |
| power (mW) | at most 4 at tt | 3.08 | | |
| peaking time (ns) | 45 to 55 at tt, 30 to 80 | 50.3 / 50.2 | 60.1 / 60.1 | 41.9 / 41.8 |
| CSA open-loop gain (dB) | at least 70 | 78.8 | 77.9 | 76.9 |
| CSA loop phase margin (deg) | at least 60 | 99.4 | 104.3 | 95.8 |
| shaper loop phase margin (deg) | at least 60 | 80.5 | 89.3 | 75.8 |
| replica loop phase margin (deg) | at least 60 | 180 | 180 | 180 |
| start-up settling (us) | at most 1000 | 440 | 503 | 414 |
| model against transistors (%) | at most 5 | not built | | |

The decay constant misses at ss_cold and ff_hot, and so does its mismatch yield at 0 nA; both are listed with their
figures in signoff/pending together with everything not built yet. doc/datasheet.rst gives the ports, the
operating point and the design notes.

## Use

Two commands set up a fresh machine and run the design. Both build a Python virtual environment in `.venv`
from requirements.txt first.

| Command | What it does |
|---|---|
| `make tt` | runs the whole channel at tt (pulse, noise and decay benches) and prints its main figures |
| `make test` | runs the tests of the measurement code |

ngspice and the SKY130 kit under `$PDK_ROOT` must be installed, and so must `signoff`, the sign-off tool
this project needs. Other targets: `make tables` (gm/ID tables), `make input-sweep` (input device noise
sweep), `make margins` (saturation margin of every transistor at each corner), `make decay-ibias`,
`make plots` and `make signoff` (the whole sign-off run, about 3 minutes on 8 cores).

## Sign-off

`signoff run signoff/gisanode.toml` judges every row of the specification at tt, ss_cold and ff_hot. Only
a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is the project's one list of unmet rows and unbuilt parts. `.ci/run` installs what
it needs, runs the tests and then `signoff run` on each configuration in signoff/.

## Contents

| Folder | Contents |
|---|---|
| cells | one subcircuit a file: csa_amp, feedback_array, feedback_caps, replica_bias, shaper_opamp, shaper_network, output_buffer, and the parent channel |
| benches | ngspice decks for the sign-off benches and their fixtures |
| gisanode | measurement code that turns the decks' waveforms into figures |
| tests | tests of the measurement code; tests/cases holds inputs written by the project, tests/faults the planted fault |
| design | gm/ID tables and their generator, the input device sweep, the margins deck generator and the plots |
| doc | datasheet, design review, design failures, recorded results and plots |
| signoff | the configuration, the copy of the locked limits and the pending list |
