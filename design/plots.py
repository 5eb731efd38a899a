#!/usr/bin/env python3
"""Draw the datasheet's curves from the run folders of a whole sign-off run and from recorded results."""
import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from gisanode import model, wrdata  # noqa: E402
from gisanode.errors import MeasureError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
CHARGES = [0.25, 0.5, 1, 1.5, 2]
FIRST, SPACING = 5e-6, 8e-6
SOURCE_NOTE = "core extracted"


def figure(width=5.2, height=3.2):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def run_folder(run, bench, name):
    path = os.path.join(run, "spec", bench, name)
    if not os.path.isdir(path):
        raise MeasureError(f"no run folder {path}; run the whole sign-off first")
    return path


def pulses(run, label):
    fig, axes = plt.subplots(1, 3, figsize=(7.8, 2.8), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        table = wrdata.read(os.path.join(run_folder(run, "pulse", f"{corner}_ileak_0.0"), "pulse.txt"))
        time, out = table.scale, table["v(out)"]
        for index, charge in enumerate(CHARGES):
            start = FIRST + index * SPACING
            window = (time > start - 0.05e-6) & (time < start + 0.4e-6)
            axis.plot((time[window] - start) * 1e9, (out[window] - out[window][0]) * 1e3, label=f"{charge:g} fC")
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("time after the charge (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("out change (mV)")
    axes[-1].legend(fontsize=7)
    fig.suptitle(f"output pulses at 0 nA, {label}", fontsize=9)
    fig.tight_layout()
    fig.savefig("doc/img/pulse_corners.png")


def noise_sources(run, label):
    folder = run_folder(run, "model", "tt")
    p = model.Parameters.load(os.path.join(folder, "model.json"))
    spectrum = wrdata.read(os.path.join(folder, "noise_spectrum.txt"))
    band = (spectrum.scale >= 1e3) & (spectrum.scale <= 1e9)
    f = spectrum.scale[band]
    gain = np.abs(model.transfer(f, p))
    fig, axis = figure(5.6, 3.6)
    axis.loglog(f, spectrum["onoise_spectrum"][band] * 1e9, color="black", linewidth=2, label="channel (transistors)")
    total = np.zeros_like(f)
    for name, density in model.noise_sources(f, p).items():
        total += density
        axis.loglog(f, np.sqrt(density) * gain * 1e9, linewidth=1, label=name)
    axis.loglog(f, np.sqrt(total) * gain * 1e9, color="gray", linestyle="--", label="model total")
    axis.set_ylim(1e-1, 3e3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title(f"output noise at tt, 1 nA: channel ({label}) and model", fontsize=8)
    axis.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig("doc/img/noise_sources_tt.png")


def decay_temperature(record):
    rows = {}
    pattern = re.compile(r"decay (\w+) ileak=(\S+): tau_us=(\S+),")
    with open(record) as handle:
        for line in handle:
            found = pattern.match(line)
            if found:
                rows[(found.group(1), float(found.group(2)))] = float(found.group(3))
    points = [("tt_cold", -40), ("tt", 27), ("tt_hot", 85)]
    fig, axis = figure()
    for leakage in (0.0, 1e-9):
        taus = [rows.get((corner, leakage)) for corner, _ in points]
        if None in taus:
            raise MeasureError(f"{record}: the decay at tt_cold, tt and tt_hot for {leakage:g} A is not all there")
        axis.plot([t for _, t in points], taus, marker="o", label=f"{leakage * 1e9:g} nA")
    axis.axhspan(0.8, 1.2, color="green", alpha=0.08)
    axis.set_xlabel("temperature (C), typical process")
    axis.set_ylabel("decay constant (us)")
    axis.set_title("decay constant, make decay-corners, core extracted", fontsize=9)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/img/tau_temperature.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/gisanode", help="out folder of a whole sign-off run")
    parser.add_argument("--label", default=SOURCE_NOTE, help="what the runs simulated, for the titles")
    args = parser.parse_args()
    os.makedirs("doc/img", exist_ok=True)
    try:
        pulses(args.run, args.label)
        noise_sources(args.run, args.label)
        decay_temperature("doc/results/decay_corners.txt")
    except MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
