"""Settling time after the supply ramp, against the same corner's operating point."""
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


def measure(table, pairs, band):
    times = []
    for signal, reference in pairs:
        try:
            times.append(settle_time(table.scale, table[signal], table[reference], band))
        except MeasureError as error:
            raise MeasureError(f"{signal}: {error}") from None
    return {"settle_us": 1e6 * max(times)}


def parser():
    p = argparse.ArgumentParser(prog="python -m gisanode.startup", description=__doc__,
                                epilog="A relative FILE is read from $SIGNOFF_DIR when that is set.")
    p.add_argument("file", metavar="FILE", help="wrdata transient with each signal and its operating-point column")
    p.add_argument("--pair", nargs=2, action="append", required=True, metavar=("SIGNAL", "REFERENCE"),
                   help="a signal column and the column holding its operating point")
    p.add_argument("--band", type=float, default=2e-3, help="settling band, V (2e-3)")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    if not args.band > 0:
        raise MeasureError(f"band {args.band} V must be positive")
    names = [name for pair in args.pair for name in pair]
    table = wrdata.read(resolve(args.file), require=names, scale="time")
    return measure(table, args.pair, args.band)


if __name__ == "__main__":
    run("gisanode.startup", main)
