"""Loop gain by Tian's double injection, and its phase margin."""
import argparse
import os
import sys

import numpy as np


def read_complex(path, names):
    """Read a wrdata file of an AC run; every complex vector spans two columns of one name."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "frequency":
        raise ValueError(f"{path}: no frequency scale in the header")
    width = len(header)
    if len(rows) < 2 or any(len(row) != width for row in rows):
        raise ValueError(f"{path}: rows do not match the header's {width} columns")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    columns = {"frequency": data[:, 0]}
    for name in names:
        where = [index for index, label in enumerate(header) if label == name]
        if len(where) != 2:
            raise ValueError(f"{path}: {name} is not one complex vector")
        columns[name] = data[:, where[0]] + 1j * data[:, where[1]]
    return columns


def tian(voltage_run, current_run, drive, load, probe):
    """Loop gain from the voltage-injection and the current-injection runs.

    The probe source runs from the load side (+) to the drive side (-), and the current
    injection enters the drive side with unit amplitude.
    """
    frequency = voltage_run["frequency"]
    if not np.allclose(frequency, current_run["frequency"]):
        raise ValueError("the two runs have different frequencies")
    voltage_ratio = -voltage_run[drive] / voltage_run[load]
    current_ratio = (1 + current_run[probe]) / current_run[probe]
    gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    return frequency, gain


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first downward 0 dB crossing; 180 when the gain never reaches 0 dB."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude >= 1
    if not above.any():
        return 180.0, None
    if above[-1]:
        raise ValueError("the loop gain is still above 0 dB at the highest frequency")
    last = np.nonzero(above)[0]
    crossing = next(index for index in last if not above[index + 1])
    low, high = np.log10(magnitude[crossing]), np.log10(magnitude[crossing + 1])
    share = low / (low - high)
    log_frequency = np.log10(frequency[crossing]) + share * (np.log10(frequency[crossing + 1]) - np.log10(frequency[crossing]))
    crossing_phase = phase[crossing] + share * (phase[crossing + 1] - phase[crossing])
    # a negative-feedback loop starts near 0 degrees here, so the margin is the distance to -180
    margin = 180.0 + crossing_phase
    return margin, 10 ** log_frequency


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--voltage", default="loop_voltage.txt")
    parser.add_argument("--current", default="loop_current.txt")
    parser.add_argument("--drive", required=True)
    parser.add_argument("--load", required=True)
    parser.add_argument("--probe", required=True)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        names = [args.drive, args.load, args.probe]
        voltage_run = read_complex(os.path.join(folder, args.voltage), names)
        current_run = read_complex(os.path.join(folder, args.current), names)
        frequency, gain = tian(voltage_run, current_run, args.drive, args.load, args.probe)
        margin, unity = phase_margin(frequency, gain)
    except (OSError, ValueError, StopIteration) as error:
        sys.exit(f"loop: {error}")
    print(f"pm_deg = {margin:.2f}")
    print(f"dc_gain_db = {20 * np.log10(np.abs(gain[0])):.2f}")
    if unity is not None:
        print(f"ugf_mhz = {unity / 1e6:.4g}")


if __name__ == "__main__":
    main()
