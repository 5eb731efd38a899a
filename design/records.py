#!/usr/bin/env python3
"""Records of the long runs: the transfer, ENC over detector capacitance and leakage, the 5.9 keV line width, and
the recovery from an overload, from supply steps and ripple and from dips of the supply."""
import argparse
import datetime
import os
import re
import shlex
import subprocess
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gisanode import model, wrdata  # noqa: E402
from gisanode.errors import MeasureError  # noqa: E402
from gisanode.pulse import linearity, pulse_peak  # noqa: E402

CONFIG = "signoff/gisanode.toml"
RECORDS = "design/records.toml"
OUT = "build/rec"
CORNERS = ["tt", "ss_cold", "ff_hot"]
EXTRACTED = "the six drawn blocks extracted"

# pulse train of design/transfer.sp
CHARGES = [round(0.1 * step, 1) for step in range(1, 21)]
FIRST, SPACING = 4e-6, 8e-6

# the model's c_total holds the 0.8 pF detector of the fixture
DETECTOR = 0.8e-12
CAPACITANCES = [round(0.1 * step, 1) * 1e-12 for step in range(2, 21)]
NOISE_CAPACITANCES = [0.2e-12, 0.8e-12, 2e-12]
PEAKING_TIMES_NS = [35.0, 50.0, 75.0]

LEAKAGES = [0.5e-9 * step for step in range(21)]
RUN_LEAKAGES = [0.0, 1e-9, 2e-9, 5e-9, 10e-9]

LINE_EV = 5900.0

# recovery benches of design/records.toml
OVERLOADS_FC = [5.0, 20.0, 50.0]
OVERLOAD_DELAYS_US = [10, 20, 40]
RIPPLE_HZ = [1e5, 1e6]
DIPS_V = [1.1, 0.0]

FIGURE = re.compile(r"(\w+)=(\S+)")


# signoff runs

class Run:
    """One signoff sim call: its command line, folder, output and the outcome of each point it printed."""

    def __init__(self, argv, folder, text, points):
        self.argv = argv
        self.folder = folder
        self.text = text
        self.points = points

    def command(self):
        shown = [word for word in self.argv if word not in ("--out", self.folder)]
        return shlex.join(shown) + f" (runs in {self.folder}/spec)"

    def fail(self, bench, corner, reason):
        for point in self.points:
            if point["bench"] == bench and point["corner"] == corner:
                point.update(figures=None, failure=reason)

    def find(self, bench, corner, **at):
        """The point's figures (dict), or the reason it has none (str)."""
        for point in self.points:
            if point["bench"] == bench and point["corner"] == corner and same_conditions(point["at"], at):
                return point["figures"] if point["failure"] is None else point["failure"]
        errors = [line for line in self.text.splitlines() if line.startswith("SIGNOFF ERROR")]
        return errors[0] if errors else f"signoff printed no result for this point; see {self.folder}.log"


def same_conditions(printed, wanted):
    if set(printed) != set(wanted):
        return False
    return all(np.isclose(printed[name], wanted[name], rtol=1e-9, atol=0) for name in wanted)


def parse_summary(text, benches):
    """Points of `signoff sim` output lines `BENCH CORNER [NAME=VALUE ...]: figures or failure`."""
    points = []
    for line in text.splitlines():
        words = line.split(" ", 1)
        if words[0] not in benches or len(words) < 2 or ": " not in words[1]:
            continue
        label, outcome = words[1].split(": ", 1)
        corner, *conditions = label.split()
        at = {}
        for condition in conditions:
            name, _, value = condition.partition("=")
            try:
                at[name] = float(value)
            except ValueError:
                raise MeasureError(f"unreadable condition {condition!r} in: {line}") from None
        points.append({"bench": words[0], "corner": corner, "at": at, **read_outcome(outcome)})
    return points


def read_outcome(outcome):
    items = outcome.split(", ")
    pairs = [FIGURE.fullmatch(item) for item in items]
    if not all(pairs):
        return {"figures": None, "failure": outcome}
    figures = {}
    for pair in pairs:
        try:
            figures[pair.group(1)] = float(pair.group(2))
        except ValueError:
            return {"figures": None, "failure": f"{pair.group(1)} has no value ({outcome})"}
    return {"figures": figures, "failure": None}


def simulate(config, benches, corners, folder, jobs, at=()):
    """Run signoff sim, keep its output beside the folder and return the parsed Run."""
    argv = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "--samples", "0", "-j", str(jobs),
            *[f"--at={condition}" for condition in at], "--out", folder]
    print("+", shlex.join(argv), flush=True)
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    # the benches' python3 must be this interpreter, which has numpy and scipy
    env = dict(os.environ, PATH=os.path.dirname(sys.executable) + os.pathsep + os.environ.get("PATH", ""))
    done = subprocess.run(argv, cwd=ROOT, env=env, capture_output=True, text=True)
    text = done.stdout + done.stderr
    with open(os.path.join(ROOT, folder + ".log"), "w") as handle:
        handle.write(text)
    return Run(argv, folder, text, parse_summary(text, benches))


def model_runs(folder, corners, jobs):
    run = simulate(CONFIG, ["model"], corners, folder, jobs)
    parameters = {}
    for corner in corners:
        figures = run.find("model", corner)
        if isinstance(figures, str):
            continue
        path = os.path.join(ROOT, folder, "spec", "model", corner, "model.json")
        try:
            parameters[corner] = model.Parameters.load(path)
        except MeasureError as error:
            run.fail("model", corner, str(error))
    return run, parameters


# measurements

def transfer_peaks(table, charges, first, spacing, output):
    """Amplitude (mV) and sign of the pulse of each charge, started at first + i * spacing."""
    if len(charges) < 2:
        raise MeasureError("the transfer needs at least two charges")
    t, y = table.scale, table[output]
    amplitudes, signs = [], []
    for index, charge in enumerate(charges):
        start = first + index * spacing
        _, peak = pulse_peak(t, y, start, 1e-6, 1e-6, f"pulse {index + 1} ({charge:g} fC at {start:.6g} s)")
        amplitudes.append(1e3 * peak.amplitude)
        signs.append(peak.polarity)
    if len(set(signs)) != 1:
        raise MeasureError(f"the pulses do not all have the same sign: {signs}")
    return np.array(amplitudes), signs[0]


def residuals(charges, amplitudes):
    """Gain (mV/fC), offset (mV) and each point's distance from the line in % of full scale, origin first.

    The line is the one gisanode.pulse fits, through the origin point and the measured points, so the
    largest residual is its INL.
    """
    charges = np.asarray(charges, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if charges.shape != amplitudes.shape:
        raise MeasureError(f"{charges.size} charges against {amplitudes.size} amplitudes")
    gain, offset, _ = linearity(charges, amplitudes)
    q = np.concatenate(([0.0], charges))
    a = np.concatenate(([0.0], amplitudes))
    full_scale = gain * q.max() + offset
    return gain, offset, 100 * (a - (gain * q + offset)) / full_scale


def with_detector(p, capacitance):
    """Model parameters with the detector capacitance in place of the fixture's 0.8 pF."""
    if not 0 < capacitance < 1e-9:
        raise MeasureError(f"detector capacitance {capacitance:g} F must be given in farads")
    return p.replace(c_total=p.c_total - DETECTOR + capacitance)


def enc_against_capacitance(p, capacitances, factor):
    scaled = p.with_peaking_scaled(factor)
    return [model.enc(with_detector(scaled, capacitance)) for capacitance in capacitances]


def peaking_ns(p, factor=1.0):
    return 1e9 * model.peak(p.with_peaking_scaled(factor), 1e-15)[1]


def factor_for_peaking(p, target_ns, tolerance=1e-3):
    """Scale of the shaper time constants that puts the model's peak at target_ns, and the peaking time it gives."""
    if not 1 <= target_ns <= 1e4:
        raise MeasureError(f"the peaking time must be given in ns, between 1 and 10000: {target_ns}")
    factor = 1.0
    for _ in range(10):
        peaking = peaking_ns(p, factor)
        if abs(peaking - target_ns) <= tolerance * target_ns:
            return factor, peaking
        factor *= target_ns / peaking
    raise MeasureError(f"no shaper scale gives {target_ns:g} ns; the last was {factor:.4g} at {peaking:.4g} ns")


# output

def header(target, what):
    return f"# generated by make {target}: {what}, {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}"


def outcome_line(label, outcome, names=None):
    if isinstance(outcome, str):
        return f"{label}: the run failed: {outcome}"
    shown = {name: outcome[name] for name in (names or outcome) if name in outcome}
    return f"{label}: " + ", ".join(f"{name}={value:.5g}" for name, value in shown.items())


def model_lines(run, corners, parameters):
    lines = []
    for corner in corners:
        outcome = run.find("model", corner)
        names = ["model_enc_e", "channel_enc_e", "model_peak_mv", "channel_peak_mv", "model_peaking_ns",
                 "channel_peaking_ns", "input_capacitance_pf"]
        lines.append(outcome_line(f"model bench {corner}", outcome, names))
    return lines


def write(path, lines):
    path = os.path.join(ROOT, path)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".tmp", "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(path + ".tmp", path)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def figure(rows=1, height=3.2):
    fig, axes = plt.subplots(rows, 1, figsize=(5.2, height), dpi=100, sharex=True, squeeze=False)
    for axis in axes[:, 0]:
        axis.grid(True, alpha=0.3)
    return fig, axes[:, 0]


def save(fig, path):
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, path))
    plt.close(fig)
    print(f"wrote {path}")


# records

def record_transfer(jobs):
    folder = f"{OUT}/transfer"
    models, parameters = model_runs(f"{folder}/model", ["tt"], jobs)
    run = simulate(RECORDS, ["transfer"], ["tt"], f"{folder}/transistors", jobs, at=["ileak=0"])

    lines = [header("record-transfer", f"peak against charge, 0.1 to 2 fC in 0.1 fC steps at tt and 0 nA"),
             f"# transistors: {run.command()}, {EXTRACTED}",
             f"# model: {models.command()}, built from block runs with {EXTRACTED}, "
             "the straight line of tt's model.json",
             *model_lines(models, ["tt"], parameters)]
    outcome = run.find("transfer", "tt", ileak=0.0)
    lines.append(outcome_line("transfer tt ileak=0 (transistors, gisanode.pulse)", outcome))

    amplitudes = None
    if isinstance(outcome, dict):
        try:
            table = wrdata.read(os.path.join(ROOT, folder, "transistors", "spec", "transfer", "tt_ileak_0.0",
                                             "transfer.txt"), require=["v(out)"], scale="time")
            amplitudes, sign = transfer_peaks(table, CHARGES, FIRST, SPACING, "v(out)")
            gain, offset, residual = residuals(CHARGES, amplitudes)
        except MeasureError as error:
            lines.append(f"transfer tt (transistors): the waveform could not be measured: {error}")
            amplitudes = None
    if amplitudes is not None:
        lines.append(f"transfer tt (transistors, fit through the origin and the 20 peaks): gain_mv_fc={gain:.5g}, "
                     f"offset_mv={offset:.4g}, inl_pct={np.max(np.abs(residual)):.4g}, "
                     f"polarity={'positive' if sign > 0 else 'negative'}")

    line = None
    if "tt" in parameters:
        volts, _ = model.peak(parameters["tt"], 1e-15)
        line = 1e3 * abs(volts)
        lines.append(f"model tt (model): gain_mv_fc={line:.5g}, inl_pct=0 (the model is linear)")
        if amplitudes is not None:
            lines.append(f"model against transistors: gain {100 * (line - gain) / gain:+.3g}%")

    lines.append("charge_fc  peak_mv(transistors)  residual_pct(transistors)  peak_mv(model)")
    for index, charge in enumerate([0.0] + CHARGES):
        measured = "origin" if index == 0 else "failed" if amplitudes is None else f"{amplitudes[index - 1]:.4f}"
        bent = "failed" if amplitudes is None else f"{residual[index]:+.4f}"
        straight = "failed" if line is None else f"{line * charge:.4f}"
        lines.append(f"{charge:9.1f}  {measured:>19}  {bent:>25}  {straight:>14}")
    write("doc/results/transfer_tt.txt", lines)

    fig, (top, bottom) = figure(2, 4.4)
    q = np.array([0.0] + CHARGES)
    if line is not None:
        top.plot(q, line * q, color="0.4", label="model")
    if amplitudes is not None:
        top.plot(q[1:], amplitudes, "o", markersize=3, label="transistors")
        bottom.plot(q, residual, "o-", markersize=3)
    else:
        bottom.text(0.5, 0.5, "transistor run failed", transform=bottom.transAxes, ha="center")
    top.set_ylabel("|peak| (mV)")
    top.set_title("transfer, tt, 0 nA, csa_amp and feedback_array extracted", fontsize=10)
    top.legend(fontsize=8)
    bottom.set_ylabel("residual (% of FS)")
    bottom.set_xlabel("charge (fC)")
    save(fig, "doc/img/transfer_tt.png")


def record_enc(jobs):
    folder = f"{OUT}/enc"
    models, parameters = model_runs(f"{folder}/model", CORNERS, jobs)
    cdet = ",".join(f"{c:g}" for c in NOISE_CAPACITANCES)
    run = simulate(CONFIG, ["noise"], ["tt"], f"{folder}/transistors", jobs, at=[f"cdet={cdet}"])

    lines = [header("record-enc", "ENC against the detector capacitance at 1 nA leakage"),
             f"# transistors: {run.command()}, {EXTRACTED}, with the design's own shaper",
             f"# model: {models.command()}, built from block runs with {EXTRACTED}, "
             "each corner's model.json with c_total less 0.8 pF plus the detector, and the shaper time constants "
             f"(RT, tau0, RoCo) scaled at each corner to peak at {', '.join(f'{t:g}' for t in PEAKING_TIMES_NS)} ns",
             *model_lines(models, CORNERS, parameters)]

    columns = []
    for corner in CORNERS:
        for target in PEAKING_TIMES_NS:
            name = f"{corner}/{target:g}ns"
            if corner not in parameters:
                columns.append((name, corner, target, None))
                lines.append(f"model {corner} {target:g} ns (model): the model bench failed at {corner}")
                continue
            try:
                factor, peaking = factor_for_peaking(parameters[corner], target)
            except MeasureError as error:
                columns.append((name, corner, target, None))
                lines.append(f"model {corner} {target:g} ns (model): {error}")
                continue
            columns.append((name, corner, target, enc_against_capacitance(parameters[corner], CAPACITANCES, factor)))
            lines.append(f"model {corner} {target:g} ns (model): shaper_scale={factor:.4f}, peaking_ns={peaking:.4g}")

    measured = []
    for capacitance in NOISE_CAPACITANCES:
        outcome = run.find("noise", "tt", cdet=capacitance, ileak=1e-9)
        line = outcome_line(f"noise tt cdet={1e12 * capacitance:g}p ileak=1n (transistors)", outcome,
                            ["enc_e", "noise_rms_mv", "peak_mv"])
        if isinstance(outcome, dict) and "enc_e" in outcome:
            measured.append((capacitance, outcome["enc_e"]))
            if "tt" in parameters:
                p = parameters["tt"]
                expected = model.enc(with_detector(p, capacitance))
                line += (f"; model tt with the design's shaper ({peaking_ns(p):.3g} ns): enc_e={expected:.4g} "
                         f"({100 * (expected - outcome['enc_e']) / outcome['enc_e']:+.3g}%)")
        lines.append(line)

    lines.append("model enc_e (model), columns corner/peaking")
    lines.append("cdet_pf  " + "  ".join(f"{name:>13}" for name, *_ in columns))
    for index, capacitance in enumerate(CAPACITANCES):
        cells = [f"{'failed' if values is None else f'{values[index]:.2f}':>13}" for *_, values in columns]
        lines.append(f"{1e12 * capacitance:7.1f}  " + "  ".join(cells))
    write("doc/results/enc_capacitance.txt", lines)

    fig, (axis,) = figure(1, 3.6)
    colors = dict(zip(PEAKING_TIMES_NS, ["tab:blue", "tab:orange", "tab:green"]))
    styles = dict(zip(CORNERS, ["-", "--", ":"]))
    for name, corner, target, values in columns:
        if values is not None:
            axis.plot(1e12 * np.array(CAPACITANCES), values, styles[corner], color=colors[target], linewidth=1.2)
    if measured:
        axis.plot([1e12 * c for c, _ in measured], [e for _, e in measured], "ko", markersize=4)
    handles = [plt.Line2D([], [], color=color, label=f"model {target:g} ns") for target, color in colors.items()]
    handles += [plt.Line2D([], [], color="0.3", linestyle=style, label=corner) for corner, style in styles.items()]
    handles.append(plt.Line2D([], [], color="k", marker="o", linestyle="", markersize=4, label="transistors tt"))
    axis.legend(handles=handles, fontsize=7, ncol=2)
    axis.set_xlabel("detector capacitance (pF)")
    axis.set_ylabel("ENC (e- rms)")
    axis.set_title("ENC at 1 nA, csa_amp and feedback_array extracted", fontsize=10)
    save(fig, "doc/img/enc_capacitance.png")


def record_leakage(jobs):
    folder = f"{OUT}/leakage"
    models, parameters = model_runs(f"{folder}/model", ["tt"], jobs)
    ileak = ",".join(f"{i:g}" for i in RUN_LEAKAGES)
    decay = simulate(CONFIG, ["decay"], ["tt"], f"{folder}/decay", jobs, at=[f"ileak={ileak}"])
    noise = simulate(CONFIG, ["noise"], ["tt"], f"{folder}/noise", jobs, at=[f"ileak={ileak}"])

    lines = [header("record-leakage", "decay constant and ENC against leakage at tt, 0.8 pF"),
             f"# transistors: {decay.command()}, {EXTRACTED}",
             f"# transistors: {noise.command()}, {EXTRACTED}",
             f"# model: {models.command()}, built from block runs with {EXTRACTED}, "
             "tt's model.json with its leakage replaced",
             "# The model holds tau fixed, because the replica-biased feedback is meant to hold M2's conductance",
             "# whatever the leakage, so its tau is flat. Its value is the two-pole fit of the block run at 1 nA,",
             "# where the decay bench reads tau from the 60% and 22% crossings. The transistor tau is beside it.",
             *model_lines(models, ["tt"], parameters)]

    taus, encs = [], []
    for current in RUN_LEAKAGES:
        label = f"tt ileak={1e9 * current:g}n (transistors)"
        outcome = decay.find("decay", "tt", ileak=current)
        lines.append(outcome_line(f"decay {label}", outcome, ["tau_us", "step_cf_ff", "r_mohm"]))
        if isinstance(outcome, dict) and "tau_us" in outcome:
            taus.append((current, outcome["tau_us"]))
        outcome = noise.find("noise", "tt", ileak=current)
        lines.append(outcome_line(f"noise {label}", outcome, ["enc_e", "noise_rms_mv", "peak_mv"]))
        if isinstance(outcome, dict) and "enc_e" in outcome:
            encs.append((current, outcome["enc_e"]))

    if len(taus) == len(RUN_LEAKAGES):
        lines.append(f"decay tt (transistors): tau_us moves by {100 * (taus[-1][1] - taus[0][1]) / taus[0][1]:+.3g}% "
                     f"from {1e9 * RUN_LEAKAGES[0]:g} to {1e9 * RUN_LEAKAGES[-1]:g} nA, which the model leaves out")

    p = parameters.get("tt")
    if p is None:
        lines.append("model tt (model): the model bench failed at tt")
        model_encs = None
    else:
        model_encs = [model.enc(p.replace(leakage=current)) for current in LEAKAGES]
        lines.append(f"model tt (model): tau_us={1e6 * p.tau:.5g} at every leakage, pedestal_na={1e9 * p.pedestal:.4g}")
        lines.append("ileak_na  enc_e(model)")
        lines += [f"{1e9 * current:8.1f}  {value:12.2f}" for current, value in zip(LEAKAGES, model_encs)]
    write("doc/results/leakage_tt.txt", lines)

    fig, (top, bottom) = figure(2, 4.4)
    nanoamps = 1e9 * np.array(LEAKAGES)
    if p is not None:
        top.plot(nanoamps, np.full(nanoamps.size, 1e6 * p.tau), color="0.4", label="model (held)")
        bottom.plot(nanoamps, model_encs, color="0.4", label="model")
    if taus:
        top.plot([1e9 * i for i, _ in taus], [v for _, v in taus], "o-", markersize=3, label="transistors")
    if encs:
        bottom.plot([1e9 * i for i, _ in encs], [v for _, v in encs], "o-", markersize=3, label="transistors")
    top.set_ylabel("tau (us)")
    top.set_title("leakage, tt, 0.8 pF, csa_amp and feedback_array extracted", fontsize=10)
    top.legend(fontsize=8)
    bottom.set_ylabel("ENC (e- rms)")
    bottom.set_xlabel("leakage (nA)")
    bottom.legend(fontsize=8)
    save(fig, "doc/img/leakage_tt.png")


def record_line(jobs):
    folder = f"{OUT}/line"
    models, parameters = model_runs(f"{folder}/model", CORNERS, jobs)
    fano = model.line_width_ev(0.0, LINE_EV)
    lines = [header("record-line", "FWHM of the Mn K-alpha line at 5.9 keV, 0.8 pF, 1 nA"),
             f"# model and transistors: {models.command()}, the model's ENC from each corner's model.json and "
             f"channel_enc_e from the bench's whole-channel noise run, both with {EXTRACTED}",
             f"# silicon: {model.PAIR_ENERGY_EV} eV per pair, Fano factor {model.FANO}",
             f"fano limit: fwhm_ev={fano:.4g}"]
    for corner in CORNERS:
        outcome = models.find("model", corner)
        if isinstance(outcome, str):
            lines.append(f"line {corner}: the run failed: {outcome}")
            continue
        p = parameters[corner]
        enc = model.enc(p)
        channel = outcome.get("channel_enc_e")
        lines.append(f"line {corner} (model): enc_e={enc:.4g}, fwhm_ev={model.line_width_ev(enc, LINE_EV):.4g}")
        if channel is None:
            lines.append(f"line {corner} (transistors): the bench printed no channel_enc_e")
        else:
            lines.append(f"line {corner} (transistors): enc_e={channel:.4g}, "
                         f"fwhm_ev={model.line_width_ev(channel, LINE_EV):.4g}")
    write("doc/results/line_5900ev.txt", lines)


def record_noise_sources(jobs):
    folder = f"{OUT}/noise_sources"
    models, parameters = model_runs(f"{folder}/model", CORNERS, jobs)
    noise = simulate(CONFIG, ["noise"], CORNERS, f"{folder}/noise", jobs)
    lines = [header("record-noise-sources", "ENC of each noise source at 0.8 pF and 1 nA"),
             f"# model: {models.command()}, built from block runs with {EXTRACTED}",
             f"# transistors: {noise.command()}, {EXTRACTED}",
             "# Sources add in quadrature. The pedestal's share is the difference between the total and the",
             "# total with the pedestal current set to zero, which takes it out of M2's shot noise and its sink.",
             *model_lines(models, CORNERS, parameters)]
    for corner in CORNERS:
        outcome = noise.find("noise", corner, ileak=1e-9)
        lines.append(outcome_line(f"noise {corner} ileak=1n (transistors)", outcome, ["enc_e", "noise_rms_mv"]))
    names = None
    rows = []
    for corner in CORNERS:
        p = parameters.get(corner)
        if p is None:
            lines.append(f"model {corner} (model): the model bench failed at {corner}")
            continue
        total, parts = model.enc(p, sources=True)
        without = model.enc(p.replace(pedestal=0.0))
        names = list(parts)
        rows.append((corner, p, total, parts, without))
    if names:
        lines.append("model enc_e (model) by source, e- rms")
        lines.append(f"{'source':<22}" + "".join(f"{corner:>10}" for corner, *_ in rows))
        for name in names:
            lines.append(f"{name:<22}" + "".join(f"{parts[name]:10.2f}" for _, _, _, parts, _ in rows))
        lines.append(f"{'total':<22}" + "".join(f"{total:10.2f}" for _, _, total, _, _ in rows))
        lines.append(f"{'total, no pedestal':<22}" + "".join(f"{without:10.2f}" for *_, without in rows))
        lines.append(f"{'pedestal_na':<22}" + "".join(f"{1e9 * p.pedestal:10.3g}" for _, p, *_ in rows))
        lines.append(f"{'leakage_na':<22}" + "".join(f"{1e9 * p.leakage:10.3g}" for _, p, *_ in rows))
    write("doc/results/noise_sources.txt", lines)


def recovery_lines(run, bench, points, names):
    """One outcome line per (corner, conditions) point, and the points that printed figures."""
    lines, measured = [], {}
    for corner, at in points:
        label = " ".join([bench, corner] + [f"{name}={value:g}" for name, value in at.items()])
        outcome = run.find(bench, corner, **at)
        lines.append(outcome_line(f"{label} (transistors, gisanode.recovery)", outcome, names))
        if isinstance(outcome, dict):
            measured[(corner, *at.values())] = outcome
    return lines, measured


def cell(outcome, name, form="{:.4g}"):
    if outcome is None:
        return "failed"
    if name not in outcome:
        return "absent"
    return form.format(outcome[name])


def record_overload(jobs):
    run = simulate(RECORDS, ["overload"], CORNERS, f"{OUT}/overload", jobs,
                   at=["qover=" + ",".join(f"{q:g}" for q in OVERLOADS_FC)])
    delays = [f"{d}us" for d in OVERLOAD_DELAYS_US]
    names = (["gain_before_mv_fc"] + [f"shift_{d}_mv" for d in delays] + [f"gain_{d}_mv_fc" for d in delays]
             + ["csa_peak_mv", "csa_return_us", "clip_us", "vg_shift_mv", "por_max_v", "restart"])
    lines = [header("record-overload", "1 fC charges 10, 20 and 40 us after a 5, 20 or 50 fC charge, 0 nA, 0.8 pF"),
             f"# transistors: {run.command()}, {EXTRACTED}",
             "# shift_*: the output's mean over the 1 us before the 1 fC charge, less its mean over the 1 us before",
             "# the overload; gain_before is the 1 fC charge 10 us before the overload. csa_return is the time until",
             "# the CSA output is back within 10 mV of its level before the overload, and clip the longest time that",
             "# the CSA input is more than 1 mV off virtual ground, its output at its limit. restart is 1 when the",
             "# power-on window opened (por above 0.9 V), vg moved by more than 50 mV or the CSA output did not come",
             "# back; time at the output limit is not counted, since M2 brings the CSA back from it unaided."]
    points = [(corner, {"qover": charge}) for corner in CORNERS for charge in OVERLOADS_FC]
    outcome_lines, measured = recovery_lines(run, "overload", points, names)
    lines += outcome_lines

    lines.append("corner   qover_fc  " + "  ".join(f"shift_{d}_mv" for d in delays) + "  "
                 + "  ".join(f"gain_{d}_mv_fc" for d in delays) + "  restart")
    for corner, at in points:
        outcome = measured.get((corner, at["qover"]))
        shifts = "  ".join(f"{cell(outcome, f'shift_{d}_mv', '{:+.2f}'):>13}" for d in delays)
        gains = "  ".join(f"{cell(outcome, f'gain_{d}_mv_fc', '{:.2f}'):>15}" for d in delays)
        lines.append(f"{corner:<7}  {at['qover']:8g}  {shifts}  {gains}  {cell(outcome, 'restart', '{:.0f}'):>7}")
    restarted = [f"{corner} qover={at['qover']:g}" for corner, at in points
                 if measured.get((corner, at["qover"]), {}).get("restart") == 1]
    failed = len(points) - len(measured)
    lines.append(f"restart: {len(restarted)} of the {len(measured)} measured runs"
                 + (f" ({', '.join(restarted)})" if restarted else "") + f"; {failed} runs failed")
    write("doc/results/overload.txt", lines)


def record_supply(jobs):
    step = simulate(RECORDS, ["supply_step"], CORNERS, f"{OUT}/supply/step", jobs)
    ripple = simulate(RECORDS, ["supply_ripple"], CORNERS, f"{OUT}/supply/ripple", jobs,
                      at=["freq=" + ",".join(f"{f:g}" for f in RIPPLE_HZ)])
    lines = [header("record-supply", "a 100 mV supply step in 300 ns and 10 mV of supply ripple at 100 kHz and 1 MHz, "
                    "through the bench's 0.5 Ohm, 0 nA"),
             f"# transistors: {step.command()}, {EXTRACTED}",
             f"# transistors: {ripple.command()}, {EXTRACTED}",
             "# shift_*: the output's mean over the 1 us before that time after the step, less its mean over the 1 us",
             "# before the step; shift_peak is its largest excursion; supply_step is the step at the channel's vdd pin.",
             "# gain_before is a 1 fC charge 10 us before the step, gain_40us one 40 us after it. Ripple amplitudes are",
             "# fitted at the ripple frequency over the whole periods from 20 us after the sine starts; rejection_db is",
             "# 20 log10 of the supply's amplitude at the vdd pin over the output's."]
    step_lines, steps = recovery_lines(step, "supply_step", [(corner, {}) for corner in CORNERS],
                                       ["supply_step_mv", "shift_peak_mv", "shift_5us_mv", "shift_30us_mv",
                                        "gain_before_mv_fc", "gain_40us_mv_fc"])
    points = [(corner, {"freq": frequency}) for corner in CORNERS for frequency in RIPPLE_HZ]
    ripple_lines, ripples = recovery_lines(ripple, "supply_ripple", points, ["supply_mv", "out_mv", "rejection_db"])
    lines += step_lines + ripple_lines

    columns = [f"rejection_db_{f / 1e3:g}khz" for f in RIPPLE_HZ]
    lines.append("corner   shift_5us_mv  shift_30us_mv  gain_40us_mv_fc  " + "  ".join(columns))
    for corner in CORNERS:
        outcome = steps.get((corner,))
        rejections = [cell(ripples.get((corner, f)), "rejection_db", "{:.1f}").rjust(len(name))
                      for f, name in zip(RIPPLE_HZ, columns)]
        lines.append(f"{corner:<7}  {cell(outcome, 'shift_5us_mv', '{:+.2f}'):>12}  "
                     f"{cell(outcome, 'shift_30us_mv', '{:+.2f}'):>13}  {cell(outcome, 'gain_40us_mv_fc', '{:.2f}'):>15}  "
                     + "  ".join(rejections))
    write("doc/results/supply.txt", lines)


def record_brownout(jobs):
    run = simulate(RECORDS, ["brownout"], CORNERS, f"{OUT}/brownout", jobs,
                   at=["dip=" + ",".join(f"{v:g}" for v in DIPS_V)])
    lines = [header("record-brownout", "the supply down to 1.1 V and to 0 V for 50 us with 2 us edges, "
                    "the bias current held, 0 nA"),
             f"# transistors: {run.command()}, {EXTRACTED}",
             "# *_settle_us: from the supply's return until the signal stays within 2 mV of its mean over the 5 us",
             "# before the dip (out, csa_out and vg); window_opened is 1 when the power-on window (por above 0.9 V)",
             "# opened after the dip began, window_us when it closed, counted from the supply's return."]
    points = [(corner, {"dip": level}) for corner in CORNERS for level in DIPS_V]
    outcome_lines, measured = recovery_lines(run, "brownout", points,
                                             ["supply_min_v", "out_settle_us", "csa_settle_us", "vg_settle_us",
                                              "settle_us", "por_max_v", "window_opened", "window_us"])
    lines += outcome_lines
    lines.append("corner   dip_v  settle_us  window_opened  window_us")
    for corner, at in points:
        outcome = measured.get((corner, at["dip"]))
        lines.append(f"{corner:<7}  {at['dip']:5.2f}  {cell(outcome, 'settle_us', '{:.1f}'):>9}  "
                     f"{cell(outcome, 'window_opened', '{:.0f}'):>13}  {cell(outcome, 'window_us', '{:.1f}'):>9}")
    write("doc/results/brownout.txt", lines)


RECORDS_BY_NAME = {"transfer": record_transfer, "enc": record_enc, "leakage": record_leakage, "line": record_line,
                   "noise-sources": record_noise_sources, "overload": record_overload, "supply": record_supply,
                   "brownout": record_brownout}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=list(RECORDS_BY_NAME))
    parser.add_argument("-j", dest="jobs", type=int, default=3, help="simulations at once (3)")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    RECORDS_BY_NAME[args.record](max(1, args.jobs))


if __name__ == "__main__":
    main()
