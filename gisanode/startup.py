"""Settling time after the supply ramp, against the same corner's operating point.

The time counts from the start column's value (the end of the ramp) when one is named, else from the
start of the record; a signal settled before that start reads 0. The CSA output's swing counts from the
same time.
"""
import argparse

import numpy as np

from gisanode import wrdata
from gisanode.cli import resolve, run
from gisanode.errors import MeasureError


def settle_time(time, signal, reference, band):
    """Time after which |signal - reference| stays within band; fails when the record ends outside it."""
    outside = np.abs(signal - reference) > band
    if outside[-1]:
        raise MeasureError(f"still {abs(signal[-1] - reference[-1]) * 1e3:.3g} mV from the operating point at the end of the record")
    if not outside.any():
        return time[0]
    return time[np.nonzero(outside)[0][-1] + 1]


def start_time(table, column):
    """The one value of a constant column, inside the record."""
    values = np.asarray(table[column], dtype=float)
    if not np.all(np.isfinite(values)) or np.ptp(values) > 1e-12 * max(1.0, abs(values[0])):
        raise MeasureError(f"start column {column} is not one finite constant")
    start = float(values[0])
    if not table.scale[0] <= start < table.scale[-1]:
        raise MeasureError(f"start {start:.6g} s from {column} lies outside the record")
    return start


def window_close(time, signal, level):
    """First time after which signal stays below level (the power-on window's end); fails if it never closes."""
    high = signal > level
    if high[-1]:
        raise MeasureError("the power-on window is still open at the end of the record")
    if not high.any():
        raise MeasureError("the power-on window never opened")
    return time[np.nonzero(high)[0][-1] + 1]


def swing(time, signal, reference, band, origin):
    """Largest distance from the reference after the signal first comes within band of it, from origin on."""
    distance = np.abs(signal - reference)
    near = (time >= origin) & (distance <= band)
    if not near.any():
        raise MeasureError(f"never comes within {band * 1e3:.3g} mV of the operating point")
    return float(distance[np.argmax(near):].max())


def measure(table, pairs, band, start=None, window=None, swing_pair=None, swing_band=20e-3):
    origin = table.scale[0] if start is None else start_time(table, start)
    times = []
    for signal, reference in pairs:
        try:
            times.append(settle_time(table.scale, table[signal], table[reference], band))
        except MeasureError as error:
            raise MeasureError(f"{signal}: {error}") from None
    figures = {"settle_us": 1e6 * max(0.0, max(times) - origin)}
    if window is not None:
        column, level = window
        figures["window_us"] = 1e6 * max(0.0, window_close(table.scale, table[column], level) - origin)
    if swing_pair is not None:
        signal, reference = swing_pair
        try:
            largest = swing(table.scale, table[signal], table[reference], swing_band, origin)
        except MeasureError as error:
            raise MeasureError(f"{signal}: {error}") from None
        figures["csa_swing_mv"] = 1e3 * largest
    return figures


def parser():
    p = argparse.ArgumentParser(prog="python -m gisanode.startup", description=__doc__,
                                epilog="A relative FILE is read from $SIGNOFF_DIR when that is set.")
    p.add_argument("file", metavar="FILE", help="wrdata transient with each signal and its operating-point column")
    p.add_argument("--pair", nargs=2, action="append", required=True, metavar=("SIGNAL", "REFERENCE"),
                   help="a signal column and the column holding its operating point")
    p.add_argument("--band", type=float, default=2e-3, help="settling band, V (2e-3)")
    p.add_argument("--start", metavar="COLUMN", help="a constant column holding the time to count from")
    p.add_argument("--window", nargs=2, metavar=("COLUMN", "LEVEL"),
                   help="the power-on window's signal and a level; prints window_us, when it last falls below")
    p.add_argument("--swing", nargs=2, metavar=("SIGNAL", "REFERENCE"),
                   help="the CSA output and its operating point; prints csa_swing_mv, its largest distance from the "
                        "operating point after it first comes within the swing band")
    p.add_argument("--swing-band", type=float, default=20e-3, help="swing band, V (20e-3)")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    if not args.band > 0:
        raise MeasureError(f"band {args.band} V must be positive")
    if not args.swing_band > 0:
        raise MeasureError(f"swing band {args.swing_band} V must be positive")
    names = [name for pair in args.pair for name in pair]
    names += [args.start] if args.start else []
    names += args.swing or []
    window = None
    if args.window:
        try:
            window = (args.window[0], float(args.window[1]))
        except ValueError:
            raise MeasureError(f"window level {args.window[1]!r} is not a number") from None
        names.append(window[0])
    table = wrdata.read(resolve(args.file), require=names, scale="time")
    return measure(table, args.pair, args.band, start=args.start, window=window, swing_pair=args.swing,
                   swing_band=args.swing_band)


if __name__ == "__main__":
    run("gisanode.startup", main)
