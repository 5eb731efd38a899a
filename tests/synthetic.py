"""Synthetic waveforms of known answer for the measurement tests."""
import numpy as np

from gisanode.wrdata import Table

CHARGES = [0.25, 0.5, 1.0, 1.5, 2.0]
FIRST, SPACING = 20e-6, 12e-6


def crrc(t, peaking, order=4):
    """CR-RC^order shape with unit peak at t = peaking, zero before t = 0."""
    x = np.clip(t, 0, None) * order / peaking
    return (x / order) ** order * np.exp(order - x)


def bump(t, rise=200e-9, fall=2e-6):
    """Difference of exponentials with unit peak, zero before t = 0."""
    def shape(s):
        return np.exp(-s / fall) - np.exp(-s / rise)

    tp = rise * fall / (fall - rise) * np.log(fall / rise)
    return np.where(t > 0, shape(np.clip(t, 0, None)), 0.0) / shape(tp)


def gauss(t, centre, width=100e-9):
    return np.exp(-0.5 * ((t - centre) / width) ** 2)


def grid(end, dt=1e-9, jitter=0.0, seed=1):
    t = np.arange(0.0, end + dt / 2, dt)
    if jitter:
        t[1:-1] += np.random.default_rng(seed).uniform(-jitter, jitter, t.size - 2) * dt
    return t


TAIL_DELAY = 150e-9


def train(amplitudes, polarity=-1, baseline=0.5, first=FIRST, spacing=SPACING, peaking=47.3e-9, end=None,
          tails=None, dt=1e-9, jitter=0.0):
    """Time and output of CR-RC^4 pulses of the given amplitudes (V) at first + i * spacing.

    peaking: one value or one per pulse; tails: opposite bumps, as a fraction of each pulse's amplitude,
    starting TAIL_DELAY after the charge, past the peak.
    """
    n = len(amplitudes)
    end = first + n * spacing if end is None else end
    t = grid(end, dt, jitter)
    peakings = np.broadcast_to(peaking, n)
    tails = np.zeros(n) if tails is None else tails
    y = np.full_like(t, baseline)
    for i, (a, tp, tail) in enumerate(zip(amplitudes, peakings, tails)):
        start = first + i * spacing
        y += polarity * a * (crrc(t - start, tp) - tail * bump(t - start - TAIL_DELAY))
    return t, y


def table(t, **columns):
    names = ["time"] + list(columns)
    return Table("synthetic", names, np.column_stack([t] + list(columns.values())))


def pulse_table(t, out, opamp=None, supply=None, vdd=None):
    """Table with the columns the pulse bench writes; quiet defaults for the ones not given."""
    opamp = np.full_like(t, 0.9) if opamp is None else opamp
    supply = np.full_like(t, -1e-3) if supply is None else supply
    vdd = np.full_like(t, 1.8) if vdd is None else vdd
    return Table("synthetic", ["time", "v(out)", "v(xch.amp)", "i(vsupply)", "v(vdd)"],
                 np.column_stack([t, out, opamp, supply, vdd]))


def write(path, names, columns):
    """A wrdata-like file in ngspice's layout."""
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="% .8e", delimiter=" ")
    return path
