"""Gain, linearity, undershoot, peaking time, power and op-amp swing from the charge-pulse transient."""
import argparse

import numpy as np

from gisanode import wrdata
from gisanode.cli import number_list, resolve, run
from gisanode.errors import MeasureError
from gisanode.waveform import find_peak, mean, window

# A peak must exceed this many times the idle window's peak-to-peak ripple, and MIN_PEAK_V.
NOISE_MARGIN = 10.0
MIN_PEAK_V = 1e-6


def linearity(charges_fc, amplitudes_mv):
    """Least-squares line a*Q + b through the origin point (0, 0) and the measured points.

    Returns (a in mV/fC, b in mV, INL in %): the largest absolute residual, the origin's included,
    relative to the fitted amplitude a*Qmax + b at the largest charge.
    """
    q = np.concatenate(([0.0], np.asarray(charges_fc, dtype=float)))
    amplitude = np.concatenate(([0.0], np.asarray(amplitudes_mv, dtype=float)))
    if q.size < 3:
        raise MeasureError("a linearity fit needs at least two charges besides the origin")
    design = np.column_stack([q, np.ones_like(q)])
    (gain, offset), *_ = np.linalg.lstsq(design, amplitude, rcond=None)
    full_scale = gain * q.max() + offset
    if not full_scale > 0:
        raise MeasureError(f"fitted full-scale amplitude {full_scale:.4g} mV is not positive")
    residual = amplitude - (gain * q + offset)
    return float(gain), float(offset), float(100 * np.max(np.abs(residual)) / full_scale)


def pulse_peak(t, y, start, idle, peak_window, what):
    """Baseline (mean over the idle window before start) and Peak of one pulse."""
    baseline = mean(t, y, start - idle, start, f"{what} idle")
    quiet = y[window(t, start - idle, start, f"{what} idle")]
    floor = max(NOISE_MARGIN * float(quiet.max() - quiet.min()), MIN_PEAK_V)
    return baseline, find_peak(t, y, baseline, start, start + peak_window, f"{what} peak search", floor)


def measure(table, charges_fc, first, spacing, output, opamp, supply, vdd, idle=1e-6, peak_window=1e-6,
            undershoot_window=5e-6, peaking_charge=1.0, power_window=1e-6):
    """Figures of a record holding one charge pulse per entry of charges_fc, at first + i * spacing."""
    charges = [float(q) for q in charges_fc]
    if len(charges) < 2:
        raise MeasureError("at least two charges are needed")
    if not all(1e-3 <= q <= 1e3 for q in charges):
        raise MeasureError(f"charges must be given in fC, between 0.001 and 1000: {charges}")
    if len(set(charges)) != len(charges):
        raise MeasureError(f"charges repeat: {charges}")
    for name, value in (("idle", idle), ("peak window", peak_window), ("undershoot window", undershoot_window),
                        ("power window", power_window), ("spacing", spacing)):
        if not value > 0:
            raise MeasureError(f"{name} must be positive, got {value}")
    if spacing < idle + peak_window:
        raise MeasureError(f"spacing {spacing:g} s is shorter than idle {idle:g} s plus peak window {peak_window:g} s")
    matches = [i for i, q in enumerate(charges) if abs(q - peaking_charge) <= 1e-9 * max(1.0, abs(q))]
    if len(matches) != 1:
        raise MeasureError(f"the peaking-time charge {peaking_charge:g} fC is not one of {charges}")

    t = table.scale
    y = table[output]
    starts = [first + i * spacing for i in range(len(charges))]
    pulses = [pulse_peak(t, y, start, idle, peak_window, f"pulse {i + 1} ({q:g} fC at {start:.6g} s)")
              for i, (q, start) in enumerate(zip(charges, starts))]

    largest = int(np.argmax(charges))
    polarity = pulses[largest][1].polarity
    for (baseline, peak), q in zip(pulses, charges):
        if peak.polarity != polarity:
            raise MeasureError(f"the {q:g} fC pulse has the opposite sign to the {charges[largest]:g} fC pulse")
    gain, _, inl = linearity(charges, [1e3 * peak.amplitude for _, peak in pulses])

    baseline, peak = pulses[largest]
    end = peak.time + undershoot_window
    if largest + 1 < len(starts) and end > starts[largest + 1]:
        raise MeasureError(f"the undershoot window ends at {end:.6g} s, after the next pulse starts at {starts[largest + 1]:.6g} s")
    after = window(t, peak.time, end, "undershoot")
    opposite = -polarity * (y[after] - baseline)
    undershoot = 100 * float(opposite.max()) / peak.amplitude

    opamp_min = float(table[opamp][window(t, starts[largest], end, "op-amp swing")].min())

    peaking = 1e9 * (pulses[matches[0]][1].time - starts[matches[0]])

    power = table[vdd] * table[supply]
    power_mw = 1e3 * abs(mean(t, power, first - power_window, first, "power"))

    return {
        "gain_mv_fc": gain,
        "inl_pct": inl,
        "undershoot_pct": undershoot,
        "peaking_ns": peaking,
        "power_mw": power_mw,
        "opamp_min_v": opamp_min,
    }


def parser():
    p = argparse.ArgumentParser(prog="python -m gisanode.pulse", description=__doc__,
                                epilog="A relative FILE is read from $SIGNOFF_DIR when that is set.")
    p.add_argument("file", metavar="FILE", help="wrdata transient: time and the columns named below")
    p.add_argument("--charges", required=True, type=number_list, help="charges of the pulses in order, fC, e.g. 0.25,0.5,1,1.5,2")
    p.add_argument("--first", required=True, type=float, help="start of the first charge, s")
    p.add_argument("--spacing", required=True, type=float, help="time between charge starts, s")
    p.add_argument("--output", required=True, help="output column, e.g. v(out)")
    p.add_argument("--opamp", required=True, help="shaper op-amp output column, e.g. v(xch.amp)")
    p.add_argument("--supply", required=True, help="supply current column, e.g. i(vsupply)")
    p.add_argument("--vdd-node", required=True, help="supply voltage column, e.g. v(vdd)")
    p.add_argument("--idle", type=float, default=1e-6, help="baseline window before each charge start, s (1e-6)")
    p.add_argument("--peak-window", type=float, default=1e-6, help="peak search after each charge start, s (1e-6)")
    p.add_argument("--undershoot-window", type=float, default=5e-6, help="undershoot search after the largest peak, s (5e-6)")
    p.add_argument("--peaking-charge", type=float, default=1.0, help="charge whose peaking time is reported, fC (1)")
    p.add_argument("--power-window", type=float, default=1e-6, help="power averaging window before the first charge, s (1e-6)")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    table = wrdata.read(resolve(args.file), require=[args.output, args.opamp, args.supply, args.vdd_node], scale="time")
    return measure(table, args.charges, args.first, args.spacing, args.output, args.opamp, args.supply, args.vdd_node,
                   idle=args.idle, peak_window=args.peak_window, undershoot_window=args.undershoot_window,
                   peaking_charge=args.peaking_charge, power_window=args.power_window)


if __name__ == "__main__":
    run("gisanode.pulse", main)
