"""Decay time constant of the charge amplifier's output after a small charge."""
import argparse
import math

from gisanode import wrdata
from gisanode.cli import resolve, run
from gisanode.errors import MeasureError
from gisanode.pulse import pulse_peak
from gisanode.waveform import falling_crossing

HIGH, LOW = 0.60, 0.22


def measure(table, start, column, idle=1e-6, peak_window=1e-6, nominal_us=1.0, within=0.25, charge=None):
    """tau_us = (t22 - t60) / ln(60/22) after the peak, and tau_within = 1 when |tau - nominal| <= within * nominal.

    With the injected charge given (C), step_cf_ff is that charge over the peak excursion: the feedback
    capacitance that the amplifier shows, read before the decay has taken more than a few percent, and
    r_mohm is tau over it: the feedback resistance that the decay shows.
    """
    if not nominal_us > 0 or not within >= 0:
        raise MeasureError(f"nominal {nominal_us} us must be positive and tolerance {within} not negative")
    if charge is not None and not 1e-18 <= charge <= 1e-12:
        raise MeasureError(f"charge {charge:g} C must lie between 1e-18 and 1e-12")
    t = table.scale
    y = table[column]
    baseline, peak = pulse_peak(t, y, start, idle, peak_window, f"{column} after {start:.6g} s")
    share = peak.polarity * (y - baseline) / peak.amplitude
    t_high = falling_crossing(t, share, HIGH, peak.index, f"{column} excursion")
    t_low = falling_crossing(t, share, LOW, peak.index, f"{column} excursion")
    tau_us = 1e6 * (t_low - t_high) / math.log(HIGH / LOW)
    if not tau_us > 0:
        raise MeasureError(f"decay time constant {tau_us:.4g} us is not positive")
    figures = {"tau_us": tau_us, "tau_within": int(abs(tau_us - nominal_us) <= within * nominal_us)}
    if charge is not None:
        figures["step_cf_ff"] = 1e15 * charge / peak.amplitude
        figures["r_mohm"] = tau_us / figures["step_cf_ff"] * 1e3
    return figures


def parser():
    p = argparse.ArgumentParser(prog="python -m gisanode.decay", description=__doc__,
                                epilog="A relative FILE is read from $SIGNOFF_DIR when that is set.")
    p.add_argument("file", metavar="FILE", help="wrdata transient: time and the column named below")
    p.add_argument("--start", required=True, type=float, help="start of the charge, s")
    p.add_argument("--column", required=True, help="charge-amplifier output column, e.g. v(xch.csa_out)")
    p.add_argument("--idle", type=float, default=1e-6, help="baseline window before the start, s (1e-6)")
    p.add_argument("--peak-window", type=float, default=1e-6, help="peak search after the start, s (1e-6)")
    p.add_argument("--nominal", type=float, default=1.0, help="nominal time constant, us (1.0)")
    p.add_argument("--within", type=float, default=0.25, help="relative tolerance for tau_within (0.25)")
    p.add_argument("--charge", type=float, help="injected charge, C; adds step_cf_ff and r_mohm")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    table = wrdata.read(resolve(args.file), require=[args.column], scale="time")
    return measure(table, args.start, args.column, idle=args.idle, peak_window=args.peak_window,
                   nominal_us=args.nominal, within=args.within, charge=args.charge)


if __name__ == "__main__":
    run("gisanode.decay", main)
