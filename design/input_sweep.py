#!/usr/bin/env python3
"""Sweep the CSA input device over W, L and drain current, and rate each point by its ENC.

The amplifier is ideal apart from the input device and its PMOS source: the drain is held
by a voltage source, whose current drives the output through a transresistance, so the loop
gain is large at every frequency. The output noise is weighted with the shaper (pole-zero
network, bridged-T, real pole) and compared with the shaper's peak for one electron.
Generator of design/results/input_sweep.csv.
"""
import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import tempfile
import time

import numpy as np
from scipy import signal

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23

# channel values
CDET = 0.8e-12
CF = 50e-15
RF = 20e6
ILEAK = 1e-9
FOLD = 0.1e-3
VDRAIN = 0.6

# shaper
Q = 0.707
TAU0 = 28e-9
TAU_POLE = 39e-9

# fixed PMOS source
PMOS_W, PMOS_L, PMOS_NF = 440, 2, 22

WIDTHS = [200, 300, 400, 600, 800, 1000, 1200, 1600]
LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5]
CURRENTS = [0.75e-3, 1.0e-3, 1.25e-3]
FINGER = 10.0

NFET = "m.xm1.msky130_fd_pr__nfet_01v8"
PFET = "m.xmps.msky130_fd_pr__pfet_01v8"


def deck(points, out, corner, temp, vdd):
    lines = [
        "csa input device noise sweep",
        f".lib {LIB} {corner}",
        f".temp {temp}",
        ".param wid=100 len=0.5 fingers=10 idrain=1m",
        f"vdd vdd 0 {vdd}",
        "xm1 d in 0 0 sky130_fd_pr__nfet_01v8 w={wid} l={len} nf={fingers}",
        f"vd d 0 {VDRAIN}",
        f"iref pb 0 {{idrain+{FOLD}}}",
        f"xmpd pb pb vdd vdd sky130_fd_pr__pfet_01v8 w={PMOS_W} l={PMOS_L} nf={PMOS_NF}",
        "rfilter pb pg 1k noisy=0",
        "cfilter pg vdd 1",
        f"xmps d pg vdd vdd sky130_fd_pr__pfet_01v8 w={PMOS_W} l={PMOS_L} nf={PMOS_NF}",
        f"ifold d 0 {FOLD}",
        "hamp out 0 vd 1e7",
        f"cfb in out {CF}",
        f"rfb in out {RF} noisy=0",
        f"cdet in 0 {CDET}",
        "iin 0 in dc 0 ac 1",
        ".control",
        "optran 1 1 1 0 10u 0",
    ]
    for index, (width, length, current) in enumerate(points):
        fingers = max(1, round(width / FINGER))
        lines += [
            f"alterparam wid={width}",
            f"alterparam len={length}",
            f"alterparam fingers={fingers}",
            f"alterparam idrain={current}",
            "reset",
            "op",
            f'echo "point {index} $&v(in) $&@{NFET}[id] $&@{NFET}[gm] $&@{NFET}[gds] $&@{NFET}[cgg] $&@{PFET}[gm]"',
            "noise v(out) iin dec 20 100 1g 1",
            "setplot previous",
            f"wrdata {out}.{index} onoise_spectrum onoise.{NFET}.id onoise.{NFET}.1overf onoise.{PFET}.id onoise.{PFET}.1overf",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def shaper_peak_and_weight(frequency):
    """Peak of the shaper's response to a unit step at the CSA output, and |s C1 Z| on the grid (C1 = 2RT = 1)."""
    numerator = np.array([Q * TAU0, 1.0])
    denominator = np.polymul([TAU0**2, TAU0 / Q, 1.0], [TAU_POLE, 1.0])
    time_axis = np.linspace(0, 1e-6, 20001)
    _, response = signal.impulse((numerator, denominator), T=time_axis)
    s = 2j * np.pi * frequency
    weight = np.abs(s * np.polyval(numerator, s) / np.polyval(denominator, s))
    return response.max(), time_axis[response.argmax()], weight


def enc(frequency, density, peak, weight):
    """ENC in electrons of an output noise density (V/sqrt(Hz)) on the shaper."""
    variance = np.trapezoid(density**2 * weight**2, frequency)
    return math.sqrt(variance) / (CHARGE / CF * peak)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="design/results/input_sweep.csv")
    args = parser.parse_args()

    points = list(itertools.product(WIDTHS, LENGTHS, CURRENTS))
    started = time.strftime("%Y-%m-%d %H:%M")
    with tempfile.TemporaryDirectory(prefix="csa_sweep_") as workdir:
        with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        out = os.path.join(workdir, "noise")
        path = out + ".sp"
        with open(path, "w") as handle:
            handle.write(deck(points, out, args.corner, args.temp, args.vdd))
        run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=workdir)
        text = run.stdout + run.stderr
        if run.returncode != 0 or re.search(r"(?m)^\s*Error|Transient op", text):
            sys.exit(f"ngspice failed:\n{text[-3000:]}")
        operating = {int(m[1]): [float(v) for v in m[2].split()] for m in re.finditer(r"(?m)^point (\d+) (.*)$", text)}

        frequency = np.loadtxt(f"{out}.0")[:, 0]
        peak, peaking, weight = shaper_peak_and_weight(frequency)
        # leakage shot noise, and the feedback transistor taken as a resistor (its drain-source voltage is below kT/q)
        parallel = (2 * CHARGE * ILEAK + 4 * BOLTZMANN * (args.temp + 273.15) / RF) * np.abs(RF / (1 + 2j * np.pi * frequency * RF * CF)) ** 2
        enc_parallel = enc(frequency, np.sqrt(parallel), peak, weight)

        rows = []
        for index, (width, length, current) in enumerate(points):
            data = np.loadtxt(f"{out}.{index}")
            total, m1_white, m1_flicker, pmos_white, pmos_flicker = (data[:, c] for c in (1, 3, 5, 7, 9))
            vgs, drain, gm, gds, cgg, gm_pmos = operating[index]
            parts = [enc(frequency, density, peak, weight) for density in (m1_white, pmos_white, m1_flicker, pmos_flicker)]
            white = enc(frequency, np.hypot(m1_white, pmos_white), peak, weight)
            flicker = enc(frequency, np.hypot(m1_flicker, pmos_flicker), peak, weight)
            series = enc(frequency, total, peak, weight)
            rows.append((width, length, max(1, round(width / FINGER)), current * 1e3, vgs, drain * 1e3, gm * 1e3, gm / drain,
                         gm / gds, cgg * 1e12, gm_pmos * 1e3, *parts, white, flicker, series, math.hypot(series, enc_parallel)))

    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    columns = ["w_um", "l_um", "nf", "id_set_ma", "vgs", "id_ma", "gm_ms", "gm_id", "gm_gds", "cgg_intrinsic_pf", "gm_pmos_ms",
               "enc_white_m1_e", "enc_white_pmos_e", "enc_flicker_m1_e", "enc_flicker_pmos_e", "enc_white_e", "enc_flicker_e", "enc_series_e", "enc_total_e"]
    with open(args.out, "w") as handle:
        handle.write(f"# generated by design/input_sweep.py, run {started}: schematic, {args.corner}, {args.temp:g} C, {args.vdd:g} V, "
                     f"drain at {VDRAIN:g} V, PMOS source {PMOS_W}/{PMOS_L}, Cdet {CDET * 1e12:g} pF, Cf {CF * 1e15:g} fF, shaper peak at "
                     f"{peaking * 1e9:.1f} ns, parallel noise {enc_parallel:.1f} e- at {ILEAK * 1e9:g} nA in enc_total_e\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write("{:g},{:g},{:d},{:g},{:.4f},{:.4f},{:.3f},{:.2f},{:.1f},{:.4f},{:.3f},{:.1f},{:.1f},{:.1f},{:.1f},{:.1f},{:.1f},{:.1f},{:.1f}\n".format(*row))
    best = min(rows, key=lambda row: row[-1])
    print(f"wrote {args.out}: {len(rows)} points; lowest ENC {best[-1]:.1f} e- at W {best[0]:g} L {best[1]:g} ID {best[3]:g} mA")


if __name__ == "__main__":
    main()
