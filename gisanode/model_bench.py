"""Model bench: block simulations, parameter extraction, the model, and the whole-channel pulse it is compared with.

Runs inside `signoff` as a command bench: $SIGNOFF_HEADER and $SIGNOFF_NETLIST are included in the decks,
which are written and run in $SIGNOFF_DIR at that corner.
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

from gisanode import extract, model, noise, wrdata
from gisanode.cli import check_fallbacks, format_figures
from gisanode.errors import MeasureError
from gisanode.pulse import pulse_peak

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = os.path.join(ROOT, "benches", "model", "blocks.sp")
CHANNEL = os.path.join(ROOT, "benches", "noise.sp")

# stimuli of the decks
START = 2e-6
CHARGE = 1e-15
FRONT_CHARGE = 0.25e-15
SHAPER_CHARGE = 20e-15
WIDTH = 5e-9
ADDED_CAPACITANCE = 0.4e-12
LEAKAGE = 1e-9


def write_deck(source, folder, name, header, netlist):
    """Copy a deck with the corner's header and netlist after its title and its includes made absolute."""
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the deck {source}: {error}") from None
    here = os.path.dirname(source)
    body = []
    for line in lines[1:]:
        found = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if found and not os.path.isabs(found.group(1)):
            line = f".include {os.path.normpath(os.path.join(here, found.group(1)))}"
        body.append(line)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n")
    return path


def simulate(deck, folder, outputs):
    """Run ngspice on one deck; any error, transient fallback or missing output fails."""
    log = os.path.splitext(deck)[0] + ".log"
    for name in outputs:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors:
        raise MeasureError(f"{deck}: ngspice exit {done.returncode}; {errors[0] if errors else 'see ' + log}")
    check_fallbacks(text, log)
    missing = [name for name in outputs if not os.path.exists(os.path.join(folder, name))]
    if missing:
        raise MeasureError(f"{deck}: wrote no {', '.join(missing)}")


def read(folder, name, require, scale):
    return wrdata.read(os.path.join(folder, name), require=require, scale=scale)


def parameters_from_blocks(folder, temperature):
    """Model parameters from the files of the blocks deck."""
    tran = read(folder, "blocks_tran.txt", ["v(csa_out)", "i(vhold)", "v(amp)"], "time")
    t = tran.scale
    cf, tau, rise, polarity = extract.fit_charge_amplifier(t, tran["v(csa_out)"], START, FRONT_CHARGE, WIDTH)
    k_c, k_m = extract.pole_zero_ratios(t, tran["i(vhold)"], START, FRONT_CHARGE, tau, rise, polarity)

    ac = read(folder, "shaper_ac.txt", ["sum_re", "sum_im", "amp_re", "amp_im", "shp_re", "shp_im", "out_re", "out_im"],
              "frequency")
    f = ac.scale
    v_sum, v_amp = ac["sum_re"] + 1j * ac["sum_im"], ac["amp_re"] + 1j * ac["amp_im"]
    v_shp, v_out = ac["shp_re"] + 1j * ac["shp_im"], ac["out_re"] + 1j * ac["out_im"]
    gain, gbw = extract.open_loop(f, v_sum, v_amp)
    _, ro_co = extract.single_pole(f, v_shp / v_amp)
    follower_gain, follower_pole = extract.single_pole(f, v_out / v_shp)

    front = read(folder, "front_noise.txt", ["inoise_spectrum"], "frequency")
    wide = read(folder, "front_noise_wide.txt", ["inoise_spectrum"], "frequency")
    if not np.array_equal(front.scale, wide.scale):
        raise MeasureError("the two input-noise runs have different frequencies")
    densities = extract.input_noise(front.scale, front["inoise_spectrum"], wide["inoise_spectrum"], ADDED_CAPACITANCE)
    shaper_noise = read(folder, "shaper_noise.txt", ["onoise_spectrum"], "frequency")

    p = model.Parameters(
        cf=cf, tau=tau, rise=rise, pz_capacitance=k_c, pz_conductance=k_m,
        rt=1.0, tau0=1.0, q=0.707, opamp_gain=gain, gbw=gbw, c_sum=k_c * cf,
        ro_co=ro_co, follower_gain=follower_gain, follower_pole=follower_pole,
        c_total=densities["c_total"], series_white=densities["series_white"],
        flicker_1mhz=densities["flicker_1mhz"], flicker_slope=densities["flicker_slope"],
        leakage=LEAKAGE, pedestal=extract.pedestal(densities["parallel"], LEAKAGE, cf, tau, temperature),
        temperature=temperature,
        shaper_frequency=[float(x) for x in shaper_noise.scale],
        shaper_density=[float(x) ** 2 for x in shaper_noise["onoise_spectrum"]],
        charge_width=WIDTH)
    rt, tau0, q = extract.fit_shaper(t, tran["v(amp)"], START, SHAPER_CHARGE, p)
    return p.replace(rt=rt, tau0=tau0, q=q)


def channel_figures(folder):
    """Peak, peaking time and ENC of the whole channel on transistors (the noise bench's deck)."""
    spectrum = read(folder, "noise_spectrum.txt", ["onoise_spectrum"], "frequency")
    pulse = read(folder, "noise_pulse.txt", ["v(out)"], "time")
    figures = noise.measure(spectrum, pulse, CHARGE, START, "v(out)")
    _, peak = pulse_peak(pulse.scale, pulse["v(out)"], START, 1e-6, 1e-6, "v(out) after the charge")
    return peak.polarity * peak.amplitude, peak.time - START, figures["enc_e"]


def measure(folder, header, netlist, temperature):
    blocks = write_deck(BLOCKS, folder, "blocks.sp", header, netlist)
    simulate(blocks, folder, ["blocks_tran.txt", "shaper_ac.txt", "front_noise.txt", "front_noise_wide.txt",
                              "shaper_noise.txt"])
    channel = write_deck(CHANNEL, folder, "channel.sp", header, netlist)
    simulate(channel, folder, ["noise_spectrum.txt", "noise_pulse.txt"])

    p = parameters_from_blocks(folder, temperature)
    p.save(os.path.join(folder, "model.json"))
    model_peak, model_peaking = model.peak(p, CHARGE)
    channel_peak, channel_peaking, channel_enc = channel_figures(folder)
    if model_peak * channel_peak <= 0:
        raise MeasureError(f"the model's peak {model_peak:.4g} V and the channel's {channel_peak:.4g} V differ in sign")
    return {
        "peak_error_pct": 100 * abs(model_peak - channel_peak) / abs(channel_peak),
        "model_peak_mv": 1e3 * abs(model_peak),
        "channel_peak_mv": 1e3 * abs(channel_peak),
        "model_peaking_ns": 1e9 * model_peaking,
        "channel_peaking_ns": 1e9 * channel_peaking,
        "model_enc_e": model.enc(p),
        "channel_enc_e": channel_enc,
        "cf_ff": 1e15 * p.cf,
        "tau_us": 1e6 * p.tau,
        "rise_ns": 1e9 * p.rise,
        "pz_capacitance_ratio": p.pz_capacitance,
        "pz_conductance_ratio": p.pz_conductance,
        "rt_kohm": 1e-3 * p.rt,
        "tau0_ns": 1e9 * p.tau0,
        "shaper_q": p.q,
        "opamp_gbw_mhz": 1e-6 * p.gbw,
        "ro_co_ns": 1e9 * p.ro_co,
        "follower_gain": p.follower_gain,
        "input_capacitance_pf": 1e12 * p.c_total,
        "series_white_nv": 1e9 * np.sqrt(p.series_white),
        "flicker_1mhz_nv": 1e9 * np.sqrt(p.flicker_1mhz),
        "flicker_slope": p.flicker_slope,
        "pedestal_na": 1e9 * p.pedestal,
    }


def main(argv=None):
    argparse.ArgumentParser(prog="python -m gisanode.model_bench", description=__doc__).parse_args(argv)
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SPICE_USERINIT_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set; the bench runs under signoff")
        try:
            temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        except ValueError:
            raise MeasureError(f"SIGNOFF_TEMP={os.environ['SIGNOFF_TEMP']!r} is not a number") from None
        text = format_figures(measure(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                      os.environ["SIGNOFF_NETLIST"], temperature))
    except MeasureError as error:
        print(f"gisanode.model_bench: {error}", file=sys.stderr)
        sys.exit(1)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
