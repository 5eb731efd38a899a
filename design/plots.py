#!/usr/bin/env python3
"""Draw the datasheet's curves from fresh tt runs of the pulse, decay and noise benches."""
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from gisanode import wrdata  # noqa: E402

CONFIG = "signoff/gisanode.toml"
CHARGES = [0.25, 0.5, 1, 1.5, 2]
FIRST, SPACING = 5e-6, 12e-6


def simulate(bench):
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "--at", "ileak=0"],
                   check=True, stdout=subprocess.DEVNULL)
    return f"build/signoff/gisanode.sim.{bench}/spec/{bench}/tt_ileak_0.0"


def figure():
    fig, axis = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def pulses(folder):
    table = wrdata.read(os.path.join(folder, "pulse.txt"))
    time, out = table.scale, table["v(out)"]
    fig, axis = figure()
    for index, charge in enumerate(CHARGES):
        start = FIRST + index * SPACING
        window = (time > start - 0.1e-6) & (time < start + 0.6e-6)
        axis.plot((time[window] - start) * 1e9, out[window], label=f"{charge:g} fC")
    axis.set_xlabel("time after the charge (ns)")
    axis.set_ylabel("out (V)")
    axis.set_title("output pulses, tt, 0 nA, schematic", fontsize=10)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig("doc/img/pulse_tt.png")


def decay(folder):
    table = wrdata.read(os.path.join(folder, "decay.txt"))
    time, out = table.scale, table["v(xch.csa_out)"]
    fig, axis = figure()
    axis.plot(time * 1e6, (out - out[0]) * 1e3)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("csa_out change (mV)")
    axis.set_title("CSA output after 0.25 fC, tt, 0 nA, schematic", fontsize=10)
    fig.tight_layout()
    fig.savefig("doc/img/decay_tt.png")


def noise(folder):
    table = wrdata.read(os.path.join(folder, "noise_spectrum.txt"))
    fig, axis = figure()
    axis.loglog(table.scale, table["onoise_spectrum"] * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("output noise density, tt, 1 nA, schematic", fontsize=10)
    fig.tight_layout()
    fig.savefig("doc/img/noise_tt.png")


def main():
    os.makedirs("doc/img", exist_ok=True)
    pulses(simulate("pulse"))
    decay(simulate("decay"))
    subprocess.run(["signoff", "sim", CONFIG, "noise", "--corner", "tt", "--samples", "0"], check=True,
                   stdout=subprocess.DEVNULL)
    noise("build/signoff/gisanode.sim.noise/spec/noise/tt_ileak_1e-09")


if __name__ == "__main__":
    main()
