"""Recovery of the channel: small charges after an overload, a supply step, supply ripple and a brown-out."""
import argparse
import math

import numpy as np

from gisanode import wrdata
from gisanode.cli import number_list, resolve, run
from gisanode.errors import MeasureError
from gisanode.pulse import pulse_peak
from gisanode.startup import settle_time, start_time, window_close
from gisanode.waveform import mean, window

# baseline window before a charge or a time, and the peak search after a charge
IDLE = 1e-6
PEAK_WINDOW = 1e-6


def level_before(t, y, at, what, span=IDLE):
    """Mean of y over the span that ends at `at`."""
    return mean(t, y, at - span, at, what)


def probe(t, y, start, charge_fc, what):
    """Baseline (V) before a small charge at start, its gain (mV/fC) and its sign."""
    baseline, peak = pulse_peak(t, y, start, IDLE, PEAK_WINDOW, what)
    return baseline, 1e3 * peak.amplitude / charge_fc, peak.polarity


def extreme(values):
    """The value of largest magnitude, sign kept."""
    return float(values[int(np.argmax(np.abs(values)))])


def longest_run(t, flags):
    """Longest time over which flags holds, from its first true sample to the first false one after it."""
    flags = np.asarray(flags, dtype=bool)
    longest = 0.0
    begin = None
    for i, flag in enumerate(flags):
        if flag and begin is None:
            begin = i
        elif not flag and begin is not None:
            longest = max(longest, t[i] - t[begin])
            begin = None
    if begin is not None:
        longest = max(longest, t[-1] - t[begin])
    return float(longest)


def return_time(t, y, reference, band):
    """First time after the largest excursion of y from reference at which y is back within band, or None."""
    distance = np.abs(y - reference)
    k = int(np.argmax(distance))
    back = np.nonzero(distance[k:] <= band)[0]
    return float(t[k + back[0]]) if back.size else None


def delay_name(delay):
    return f"{1e6 * delay:g}us"


def check_delays(delays, what):
    delays = [float(delay) for delay in delays]
    if not delays:
        raise MeasureError(f"no {what} given")
    if not all(IDLE <= delay <= 1e-3 for delay in delays):
        raise MeasureError(f"{what} must be given in seconds, between {IDLE:g} and 1e-3: {delays}")
    if any(later - earlier < IDLE + PEAK_WINDOW for earlier, later in zip(delays, delays[1:])):
        raise MeasureError(f"{what} must rise by at least {IDLE + PEAK_WINDOW:g} s: {delays}")
    return delays


# overload

def overload(table, output, input_node, csa, gate, por, reference, start, delays, charge=1.0, level=0.9,
             clip_band=1e-3, return_band=10e-3, gate_limit=50e-3):
    """Baseline and gain of small charges at start + delay after an overload at start, and whether it restarted.

    A restart is the power-on window opening (por above level), the gate moving by more than gate_limit, or
    the CSA output not coming back within return_band of its level before the overload. clip_us, the longest
    time that the CSA input is more than clip_band off virtual ground (its output at its limit), is reported
    beside them; M2 brings the CSA back from its limit without the start-up aids.
    """
    delays = check_delays(delays, "delays after the overload")
    if not 1e-3 <= charge <= 1e3:
        raise MeasureError(f"the small charge must be given in fC, between 0.001 and 1000: {charge}")
    if reference + PEAK_WINDOW > start - IDLE:
        raise MeasureError(f"the charge before the overload at {reference:g} s runs into its baseline window")

    t = table.scale
    y = table[output]
    _, gain_before, sign = probe(t, y, reference, charge, "the charge before the overload")
    base = level_before(t, y, start, "output before the overload")
    figures = {"gain_before_mv_fc": gain_before}
    for delay in delays:
        what = f"the charge {delay_name(delay)} after the overload"
        baseline, gain, polarity = probe(t, y, start + delay, charge, what)
        if polarity != sign:
            raise MeasureError(f"{what} has the opposite sign to the one before the overload")
        figures[f"shift_{delay_name(delay)}_mv"] = 1e3 * (baseline - base)
        figures[f"gain_{delay_name(delay)}_mv_fc"] = gain

    after = window(t, start, t[-1], "after the overload", min_samples=2)
    csa_out = table[csa]
    csa_before = level_before(t, csa_out, start, "CSA output before the overload")
    figures["csa_peak_mv"] = 1e3 * extreme(csa_out[after] - csa_before)
    back = return_time(t[after], csa_out[after], csa_before, return_band)
    if back is not None:
        figures["csa_return_us"] = 1e6 * (back - start)
    input_before = level_before(t, table[input_node], start, "input before the overload")
    clip = longest_run(t[after], np.abs(table[input_node][after] - input_before) > clip_band)
    figures["clip_us"] = 1e6 * clip
    gate_before = level_before(t, table[gate], start, "gate before the overload")
    gate_shift = extreme(table[gate][after] - gate_before)
    figures["vg_shift_mv"] = 1e3 * gate_shift
    por_max = float(table[por][after].max())
    figures["por_max_v"] = por_max
    figures["restart"] = int(por_max > level or abs(gate_shift) > gate_limit or back is None)
    return figures


# supply step

def supply_step(table, output, supply, reference, start, times, delay, charge=1.0):
    """Output shift at start + each time after a supply step at start, and the gain of a charge at start + delay."""
    times = check_delays(times, "baseline times after the step")
    if not times[-1] <= delay - IDLE:
        raise MeasureError(f"the charge {delay:g} s after the step must follow the last baseline time {times[-1]:g} s")
    if reference + PEAK_WINDOW > start - IDLE:
        raise MeasureError(f"the charge before the step at {reference:g} s runs into its baseline window")

    t = table.scale
    y = table[output]
    vdd = table[supply]
    _, gain_before, sign = probe(t, y, reference, charge, "the charge before the step")
    base = level_before(t, y, start, "output before the step")
    figures = {"gain_before_mv_fc": gain_before}
    figures["supply_step_mv"] = 1e3 * (level_before(t, vdd, start + delay, "supply before the last charge")
                                       - level_before(t, vdd, start, "supply before the step"))
    between = window(t, start, start + delay - IDLE, "after the step", min_samples=2)
    figures["shift_peak_mv"] = 1e3 * extreme(y[between] - base)
    for at in times:
        figures[f"shift_{delay_name(at)}_mv"] = 1e3 * (level_before(t, y, start + at, f"output {delay_name(at)} after the step") - base)
    what = f"the charge {delay_name(delay)} after the step"
    _, gain, polarity = probe(t, y, start + delay, charge, what)
    if polarity != sign:
        raise MeasureError(f"{what} has the opposite sign to the one before the step")
    figures[f"gain_{delay_name(delay)}_mv_fc"] = gain
    return figures


# supply ripple

def constant(table, column):
    """The one value of a constant column."""
    values = np.asarray(table[column], dtype=float)
    if np.ptp(values) > 1e-12 * max(1.0, abs(values[0])):
        raise MeasureError(f"column {column} is not one constant")
    return float(values[0])


def sine_amplitude(t, y, frequency, t0, t1, what):
    """Amplitude at frequency of y over [t0, t1], fitted beside an offset and a slope."""
    inside = window(t, t0, t1, what, min_samples=3)
    tt, yy = t[inside], y[inside]
    # ngspice crowds its steps where the circuit moves fast; weighting each sample by its share of the window
    # makes the fit the continuous one
    edges = np.concatenate(([tt[0]], (tt[1:] + tt[:-1]) / 2, [tt[-1]]))
    weight = np.sqrt(np.diff(edges))
    phase = 2 * np.pi * frequency * (tt - t0)
    design = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(tt), (tt - t0) / (t1 - t0)])
    (a, b, _, _), *_ = np.linalg.lstsq(design * weight[:, None], yy * weight, rcond=None)
    return float(np.hypot(a, b))


def ripple(table, output, supply, frequency_column, start, steady=0.1, samples_per_period=8):
    """Supply and output amplitude at the ripple frequency over the whole periods from start, and the rejection.

    The amplitude over the first and the second half of the periods must agree within `steady`.
    """
    t = table.scale
    frequency = constant(table, frequency_column)
    if not frequency > 0:
        raise MeasureError(f"ripple frequency {frequency:g} Hz from {frequency_column} is not positive")
    period = 1 / frequency
    periods = int(math.floor((t[-1] - start) / period * (1 + 1e-9)))
    if periods < 2:
        raise MeasureError(f"{t[-1] - start:.3g} s from {start:g} s holds {periods} periods of {frequency:g} Hz; "
                           "at least 2 are needed")
    end = start + periods * period
    inside = window(t, start, end, "ripple")
    count = inside.stop - inside.start
    if count < samples_per_period * periods:
        raise MeasureError(f"{count} samples over {periods} periods; at least {samples_per_period} a period are needed")

    figures = {}
    for name, column in (("supply", supply), ("out", output)):
        y = table[column]
        whole = sine_amplitude(t, y, frequency, start, end, f"{column} ripple")
        half = start + (periods // 2) * period
        first = sine_amplitude(t, y, frequency, start, half, f"{column} ripple, first half")
        second = sine_amplitude(t, y, frequency, half, end, f"{column} ripple, second half")
        if abs(first - second) > steady * max(first, second):
            raise MeasureError(f"{column}: the ripple is not steady, {1e3 * first:.4g} mV then {1e3 * second:.4g} mV")
        if not whole > 0:
            raise MeasureError(f"{column}: no ripple at {frequency:g} Hz")
        figures[f"{name}_mv"] = 1e3 * whole
    figures["rejection_db"] = 20 * math.log10(figures["supply_mv"] / figures["out_mv"])
    return figures


# brown-out

def brownout(table, signals, supply, por, dip_from, dip_to, band=2e-3, level=0.9, quiet=5e-6):
    """Settling after a supply dip, against the level of each signal before it, and whether the window opened.

    signals are (name, column) pairs; times count from dip_to, when the supply is back.
    """
    if not signals:
        raise MeasureError("no signal to settle")
    t = table.scale
    begin = start_time(table, dip_from)
    end = start_time(table, dip_to)
    if not end > begin:
        raise MeasureError(f"the dip ends at {end:g} s, not after it starts at {begin:g} s")
    during = window(t, begin, t[-1], "from the dip", min_samples=2)
    after = window(t, end, t[-1], "after the dip", min_samples=2)

    figures = {"supply_min_v": float(table[supply][during].min())}
    times = []
    for name, column in signals:
        y = table[column]
        before = level_before(t, y, begin, f"{column} before the dip", span=quiet)
        try:
            settled = settle_time(t[after], y[after], np.full(after.stop - after.start, before), band)
        except MeasureError as error:
            raise MeasureError(f"{column}: {error}") from None
        times.append(settled - end)
        figures[f"{name}_settle_us"] = 1e6 * times[-1]
    figures["settle_us"] = 1e6 * max(times)

    window_signal = table[por][during]
    figures["por_max_v"] = float(window_signal.max())
    opened = bool(np.any(window_signal > level))
    figures["window_opened"] = int(opened)
    if opened:
        figures["window_us"] = 1e6 * (window_close(t[during], window_signal, level) - end)
    return figures


# command line

def window_option(values):
    try:
        return values[0], float(values[1])
    except ValueError:
        raise MeasureError(f"window level {values[1]!r} is not a number") from None


def parser():
    p = argparse.ArgumentParser(prog="python -m gisanode.recovery", description=__doc__,
                                epilog="A relative FILE is read from $SIGNOFF_DIR when that is set.")
    kinds = p.add_subparsers(dest="kind", required=True)

    o = kinds.add_parser("overload", help="small charges after a large one")
    o.add_argument("file", metavar="FILE")
    o.add_argument("--output", required=True, help="output column, e.g. v(out)")
    o.add_argument("--input", required=True, help="CSA input column, e.g. v(in)")
    o.add_argument("--csa", required=True, help="CSA output column, e.g. v(xch.csa_out)")
    o.add_argument("--gate", required=True, help="feedback gate column, e.g. v(xch.vg)")
    o.add_argument("--window", nargs=2, required=True, metavar=("COLUMN", "LEVEL"),
                   help="the power-on window's signal and the level above which it is open")
    o.add_argument("--reference", required=True, type=float, help="start of the small charge before the overload, s")
    o.add_argument("--start", required=True, type=float, help="start of the overload, s")
    o.add_argument("--delays", required=True, type=number_list, help="small charges after the overload, s, e.g. 10e-6,20e-6")
    o.add_argument("--charge", type=float, default=1.0, help="the small charge, fC (1)")

    s = kinds.add_parser("step", help="a step on the supply")
    s.add_argument("file", metavar="FILE")
    s.add_argument("--output", required=True, help="output column, e.g. v(out)")
    s.add_argument("--supply", required=True, help="supply column, e.g. v(vdd)")
    s.add_argument("--reference", required=True, type=float, help="start of the small charge before the step, s")
    s.add_argument("--start", required=True, type=float, help="start of the step, s")
    s.add_argument("--times", required=True, type=number_list, help="baseline times after the step, s, e.g. 5e-6,30e-6")
    s.add_argument("--delay", required=True, type=float, help="small charge after the step, s")
    s.add_argument("--charge", type=float, default=1.0, help="the small charge, fC (1)")

    r = kinds.add_parser("ripple", help="a sine on the supply")
    r.add_argument("file", metavar="FILE")
    r.add_argument("--output", required=True, help="output column, e.g. v(out)")
    r.add_argument("--supply", required=True, help="supply column, e.g. v(vdd)")
    r.add_argument("--frequency", required=True, help="constant column holding the ripple frequency, Hz")
    r.add_argument("--start", required=True, type=float, help="start of the whole periods measured, s")

    b = kinds.add_parser("brownout", help="a dip of the supply")
    b.add_argument("file", metavar="FILE")
    b.add_argument("--signal", nargs=2, action="append", required=True, metavar=("NAME", "COLUMN"),
                   help="a figure name and the column that must settle")
    b.add_argument("--supply", required=True, help="supply column, e.g. v(vdd)")
    b.add_argument("--window", nargs=2, required=True, metavar=("COLUMN", "LEVEL"),
                   help="the power-on window's signal and the level above which it is open")
    b.add_argument("--dip", nargs=2, required=True, metavar=("FROM", "TO"),
                   help="constant columns holding the start of the dip and the supply's return")
    b.add_argument("--band", type=float, default=2e-3, help="settling band, V (2e-3)")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    if args.kind == "overload":
        column, level = window_option(args.window)
        names = [args.output, args.input, args.csa, args.gate, column]
        table = wrdata.read(resolve(args.file), require=names, scale="time")
        return overload(table, args.output, args.input, args.csa, args.gate, column, args.reference, args.start,
                        args.delays, charge=args.charge, level=level)
    if args.kind == "step":
        table = wrdata.read(resolve(args.file), require=[args.output, args.supply], scale="time")
        return supply_step(table, args.output, args.supply, args.reference, args.start, args.times, args.delay,
                           charge=args.charge)
    if args.kind == "ripple":
        table = wrdata.read(resolve(args.file), require=[args.output, args.supply, args.frequency], scale="time")
        return ripple(table, args.output, args.supply, args.frequency, args.start)
    if not args.band > 0:
        raise MeasureError(f"band {args.band} V must be positive")
    column, level = window_option(args.window)
    names = [signal for _, signal in args.signal] + [args.supply, column, *args.dip]
    table = wrdata.read(resolve(args.file), require=names, scale="time")
    return brownout(table, args.signal, args.supply, column, *args.dip, band=args.band, level=level)


if __name__ == "__main__":
    run("gisanode.recovery", main)
