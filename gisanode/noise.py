"""Equivalent noise charge from a .noise output spectrum and a single-pulse transient."""
import argparse

import numpy as np

from gisanode import wrdata
from gisanode.cli import resolve, run
from gisanode.errors import MeasureError
from gisanode.pulse import pulse_peak

ELECTRON = 1.602176634e-19


def noise_power(frequency, density):
    """Integral of density**2 over frequency, each interval taken as a power law (a straight line in log-log).

    Exact for white, 1/f and f**k segments; an interval where the density is zero at an end is a trapezoid.
    """
    f = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if f.size < 2 or not f[0] > 0:
        raise MeasureError("the spectrum needs at least two frequencies, all positive")
    if np.any(np.asarray(density) < 0):
        raise MeasureError("the noise density has negative values")
    f1, f2, p1, p2 = f[:-1], f[1:], power[:-1], power[1:]
    trapezoid = (p1 + p2) * (f2 - f1) / 2
    positive = (p1 > 0) & (p2 > 0)
    span = np.log(f2 / f1)
    with np.errstate(divide="ignore", invalid="ignore"):
        x = np.log(np.where(positive, (p2 * f2) / (p1 * f1), 1.0))
        growth = np.where(np.abs(x) > 1e-12, np.expm1(x) / x, 1.0 + x / 2)
    segments = np.where(positive, p1 * f1 * span * growth, trapezoid)
    return float(np.sum(segments))


def check_band(frequency, density, edge_fraction):
    """Fail when the noise power per unit log-frequency at either end of the sweep exceeds edge_fraction of its peak."""
    if edge_fraction <= 0:
        return
    per_log = np.asarray(frequency) * np.asarray(density) ** 2
    top = per_log.max()
    for index, side in ((0, "lowest"), (-1, "highest")):
        if per_log[index] > edge_fraction * top:
            raise MeasureError(f"at the {side} frequency {frequency[index]:.4g} Hz the noise power per decade is "
                               f"{100 * per_log[index] / top:.3g}% of its peak; widen the .noise sweep")


def measure(spectrum, pulse, charge, start, output, column="onoise_spectrum", idle=1e-6, peak_window=1e-6,
            edge_fraction=0.01):
    """enc_e (electrons rms), noise_rms_mv and peak_mv of the pulse of `charge` coulombs starting at `start`."""
    if not 0 < charge < 1e-9:
        raise MeasureError(f"the charge must be given in coulombs, between 0 and 1e-9: {charge}")
    frequency, density = spectrum.scale, spectrum[column]
    check_band(frequency, density, edge_fraction)
    rms = float(np.sqrt(noise_power(frequency, density)))
    if not rms > 0:
        raise MeasureError("the output noise is zero")
    _, peak = pulse_peak(pulse.scale, pulse[output], start, idle, peak_window, f"{output} after {start:.6g} s")
    volts_per_electron = peak.amplitude / (charge / ELECTRON)
    return {"enc_e": rms / volts_per_electron, "noise_rms_mv": 1e3 * rms, "peak_mv": 1e3 * peak.amplitude}


def parser():
    p = argparse.ArgumentParser(prog="python -m gisanode.noise", description=__doc__,
                                epilog="Relative files are read from $SIGNOFF_DIR when that is set.")
    p.add_argument("spectrum", metavar="SPECTRUM", help="wrdata of the noise1 plot: frequency and the density column")
    p.add_argument("pulse", metavar="PULSE", help="wrdata transient: time and the output column")
    p.add_argument("--charge", required=True, type=float, help="charge of the pulse, C (e.g. 1e-15)")
    p.add_argument("--start", required=True, type=float, help="start of the charge, s")
    p.add_argument("--output", required=True, help="output column of PULSE, e.g. v(out)")
    p.add_argument("--column", default="onoise_spectrum", help="density column of SPECTRUM, V/sqrt(Hz) (onoise_spectrum)")
    p.add_argument("--idle", type=float, default=1e-6, help="baseline window before the start, s (1e-6)")
    p.add_argument("--peak-window", type=float, default=1e-6, help="peak search after the start, s (1e-6)")
    p.add_argument("--edge-fraction", type=float, default=0.01,
                   help="largest share of the peak noise power per decade allowed at the sweep's ends; 0 turns the check off (0.01)")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    spectrum = wrdata.read(resolve(args.spectrum), require=[args.column], scale="frequency")
    pulse = wrdata.read(resolve(args.pulse), require=[args.output], scale="time")
    return measure(spectrum, pulse, args.charge, args.start, args.output, column=args.column, idle=args.idle,
                   peak_window=args.peak_window, edge_fraction=args.edge_fraction)


if __name__ == "__main__":
    run("gisanode.noise", main)
