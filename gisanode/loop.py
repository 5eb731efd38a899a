"""Loop gain by Tian's double injection, and its phase margin."""
import argparse

import numpy as np

from gisanode.cli import resolve, run
from gisanode.errors import MeasureError


def read_complex(path, names):
    """Read a wrdata file of an AC run; every complex vector spans two columns of one name."""
    try:
        with open(path, encoding="ascii") as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or header[0] != "frequency":
        raise MeasureError(f"{path}: no frequency scale in the header")
    width = len(header)
    if len(rows) < 2 or any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: fewer than 2 rows, or rows that do not match the header's {width} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: non-numeric token") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: the frequency does not increase")
    columns = {"frequency": data[:, 0]}
    for name in names:
        where = [index for index, label in enumerate(header) if label.lower() == name.lower()]
        if len(where) != 2:
            raise MeasureError(f"{path}: {name} is not one complex vector")
        columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
    return columns


def tian(voltage_run, current_run, drive, load, probe):
    """Loop gain from the voltage-injection and the current-injection runs.

    The probe source runs from the load side (+) to the drive side (-), and the current
    injection enters the drive side with unit amplitude.
    """
    frequency = voltage_run["frequency"]
    if len(frequency) != len(current_run["frequency"]) or not np.allclose(frequency, current_run["frequency"]):
        raise MeasureError("the two runs have different frequencies")
    voltage_ratio = -voltage_run[drive] / voltage_run[load]
    current_ratio = -(1 + current_run[probe]) / current_run[probe]
    gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    return frequency, gain


def phase_margin(frequency, gain):
    """Phase margin in degrees at the last 0 dB crossing, and that frequency; 180 and None when it never reaches 0 dB."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude >= 1
    if not above.any():
        return 180.0, None
    if above[-1]:
        raise MeasureError("the loop gain is still above 0 dB at the highest frequency")
    crossing = np.nonzero(above)[0][-1]
    low, high = np.log10(magnitude[crossing]), np.log10(magnitude[crossing + 1])
    share = low / (low - high)
    span = np.log10(frequency[crossing + 1]) - np.log10(frequency[crossing])
    unity = 10 ** (np.log10(frequency[crossing]) + share * span)
    crossing_phase = phase[crossing] + share * (phase[crossing + 1] - phase[crossing])
    # a negative-feedback loop starts near 0 degrees in this convention, so the margin is the distance to -180
    return 180.0 + crossing_phase, unity


def parser():
    p = argparse.ArgumentParser(prog="python -m gisanode.loop", description=__doc__,
                                epilog="Relative files are read from $SIGNOFF_DIR when that is set.")
    p.add_argument("--voltage", default="loop_voltage.txt", help="wrdata of the voltage-injection run")
    p.add_argument("--current", default="loop_current.txt", help="wrdata of the current-injection run")
    p.add_argument("--drive", required=True, help="node voltage on the driving side of the probe")
    p.add_argument("--load", required=True, help="node voltage on the loaded side of the probe")
    p.add_argument("--probe", required=True, help="current of the probe source")
    p.add_argument("--tag", help="put into each figure's name (pm_TAG_deg), for a second probe of the same bench")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    names = [args.drive, args.load, args.probe]
    voltage_run = read_complex(resolve(args.voltage), names)
    current_run = read_complex(resolve(args.current), names)
    frequency, gain = tian(voltage_run, current_run, args.drive, args.load, args.probe)
    margin, unity = phase_margin(frequency, gain)
    tag = f"_{args.tag}" if args.tag else ""
    figures = {f"pm{tag}_deg": margin, f"dc_gain{tag}_db": 20 * np.log10(np.abs(gain[0]))}
    if unity is not None:
        figures[f"ugf{tag}_mhz"] = unity / 1e6
    return figures


if __name__ == "__main__":
    run("gisanode.loop", main)
