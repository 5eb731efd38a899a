"""Windows, baselines, peaks and level crossings on sampled (not necessarily uniform) waveforms."""
from collections import namedtuple

import numpy as np

from gisanode.errors import MeasureError

Peak = namedtuple("Peak", "time amplitude polarity index")
Peak.__doc__ = """Extremum of an excursion: interpolated time (s), size (> 0), sign (+1 or -1), nearest sample."""


def window(t, t0, t1, what, min_samples=1):
    """Slice of the samples with t0 <= t <= t1; the window must lie inside the record and hold samples."""
    if not t1 > t0:
        raise MeasureError(f"{what} window {t0:.6g}..{t1:.6g} s is empty")
    slack = 1e-9 * (t[-1] - t[0])
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"{what} window {t0:.6g}..{t1:.6g} s is not inside the record {t[0]:.6g}..{t[-1]:.6g} s")
    lo = int(np.searchsorted(t, t0, side="left"))
    hi = int(np.searchsorted(t, t1, side="right"))
    if hi - lo < min_samples:
        raise MeasureError(f"{what} window {t0:.6g}..{t1:.6g} s holds {hi - lo} samples; at least {min_samples} needed")
    return slice(lo, hi)


def mean(t, y, t0, t1, what):
    """Time-weighted mean of y over [t0, t1], linear between samples; the window must hold a sample."""
    inside = window(t, t0, t1, what)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (t1 - t0))


def _vertex(t, s, k):
    """Time and value of the parabola's maximum through samples k-1, k, k+1 of s (s[k] is the largest)."""
    u0, u2 = t[k - 1] - t[k], t[k + 1] - t[k]
    d0 = (s[k] - s[k - 1]) / -u0
    d2 = (s[k + 1] - s[k]) / u2
    a = (d2 - d0) / (u2 - u0)
    if not a < 0:
        return float(t[k]), float(s[k])
    b = d0 - a * u0
    return float(t[k] - b / (2 * a)), float(s[k] - b * b / (4 * a))


def find_peak(t, y, baseline, t0, t1, what, floor=0.0):
    """Largest excursion of y from baseline within [t0, t1], of either sign, refined by a parabola.

    The extremum must lie inside the window (not on its first or last sample) and exceed floor.
    """
    inside = window(t, t0, t1, what, min_samples=3)
    excursion = y - baseline
    k = inside.start + int(np.argmax(np.abs(excursion[inside])))
    if k in (inside.start, inside.stop - 1):
        raise MeasureError(f"{what}: no peak inside {t0:.6g}..{t1:.6g} s; the largest excursion is on the window edge at {t[k]:.6g} s")
    polarity = 1 if excursion[k] > 0 else -1
    time, amplitude = _vertex(t, polarity * excursion, k)
    if not amplitude > floor:
        raise MeasureError(f"{what}: no pulse; the largest excursion {amplitude:.3g} does not exceed {floor:.3g}")
    return Peak(time, amplitude, polarity, k)


def falling_crossing(t, s, level, start, what):
    """Interpolated first time after sample `start` at which s falls to `level` or below."""
    below = np.nonzero(s[start:] <= level)[0]
    if below.size == 0:
        raise MeasureError(f"{what}: never falls to {level:.3g} before the record ends at {t[-1]:.6g} s")
    j = start + int(below[0])
    if j == start:
        return float(t[j])
    fraction = (s[j - 1] - level) / (s[j - 1] - s[j])
    return float(t[j - 1] + fraction * (t[j] - t[j - 1]))
