import os
import subprocess
import sys

import numpy as np
import pytest

from gisanode import wrdata

DECK = os.path.join(os.path.dirname(__file__), "cases", "ideal_channel.sp")



@pytest.fixture(scope="module")
def run_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_channel")
    done = subprocess.run(["ngspice", "-b", DECK], capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout + done.stderr
    (folder / "run.log").write_text(done.stdout)
    return folder


def post(module, run_dir, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    done = subprocess.run([sys.executable, "-m", f"gisanode.{module}", *args], capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_pulse_figures_of_the_ideal_channel(run_dir):
    figures = post("pulse", run_dir, "pulse.txt", "--charges", "0.25,0.5,1,1.5,2", "--first", "20e-6", "--spacing", "12e-6",
                   "--output", "v(out)", "--opamp", "v(xch.amp)", "--supply", "i(vsupply)", "--vdd-node", "v(vdd)")
    assert figures["gain_mv_fc"] == pytest.approx(100, rel=0.01)
    assert figures["inl_pct"] < 0.01
    assert -0.01 < figures["undershoot_pct"] < 0.01
    # four 12.5 ns integrators after a 12.3 ns differentiator, and half the 5 ns charge
    assert 51 < figures["peaking_ns"] < 54
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-9)
    assert figures["opamp_min_v"] == pytest.approx(0.9 - 3 * 0.2, abs=0.005)


def test_decay_of_the_ideal_charge_amplifier(run_dir):
    figures = post("decay", run_dir, "pulse.txt", "--start", "20e-6", "--column", "v(in)")
    assert figures["tau_us"] == pytest.approx(1.0, rel=2e-3)
    assert figures["tau_within"] == 1


def test_noise_of_the_ideal_channel(run_dir):
    figures = post("noise", run_dir, "noise.txt", "pulse.txt", "--charge", "0.25e-15", "--start", "20e-6", "--output", "v(out)")
    spectrum = wrdata.read(str(run_dir / "noise.txt"), scale="frequency")
    trapezoid = np.sqrt(np.sum(np.diff(spectrum.scale) * (spectrum["onoise_spectrum"][1:] ** 2 + spectrum["onoise_spectrum"][:-1] ** 2) / 2))
    assert figures["noise_rms_mv"] == pytest.approx(1e3 * trapezoid, rel=1e-3)
    assert figures["peak_mv"] == pytest.approx(25, rel=0.01)
    assert figures["enc_e"] == pytest.approx(figures["noise_rms_mv"] / figures["peak_mv"] * 0.25e-15 / 1.602176634e-19, rel=1e-5)
