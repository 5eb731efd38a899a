import subprocess
import sys

import numpy as np
import pytest

from gisanode import decay
from gisanode.errors import MeasureError
from synthetic import grid, table, write

START = 5e-6


def step(tau, polarity=-1, baseline=0.9, amplitude=20e-3, rise=20e-9, end=START + 6e-6, jitter=0.0):
    """Charge-amplifier output: a fast rise then an exponential decay of time constant tau."""
    t = grid(end, jitter=jitter)
    s = np.clip(t - START, 0, None)
    return t, baseline + polarity * amplitude * (np.exp(-s / tau) - np.exp(-s / rise))


@pytest.mark.parametrize("polarity", [-1, 1])
@pytest.mark.parametrize("tau, within", [(0.97e-6, 1), (1.3e-6, 0), (0.74e-6, 0)])
def test_time_constant_of_an_exponential(polarity, tau, within):
    t, y = step(tau, polarity)
    figures = decay.measure(table(t, **{"v(xch.csa_out)": y}), START, "v(xch.csa_out)")
    assert figures["tau_us"] == pytest.approx(tau * 1e6, rel=1e-3)
    assert figures["tau_within"] == within


@pytest.mark.parametrize("polarity", [-1, 1])
@pytest.mark.parametrize("amplitude", [5e-3, 11e-3])
def test_feedback_capacitance_from_the_step(polarity, amplitude):
    t, y = step(1e-6, polarity, amplitude=amplitude)
    peak = amplitude * float(np.max(np.exp(-(t - START) / 1e-6) - np.exp(-(t - START) / 20e-9)))
    figures = decay.measure(table(t, v=y), START, "v", charge=0.25e-15)
    assert figures["step_cf_ff"] == pytest.approx(0.25e-15 / peak * 1e15, rel=2e-3)
    # 1 us over the step capacitance, in MOhm
    assert figures["r_mohm"] == pytest.approx(1e-6 / (0.25e-15 / peak) / 1e6, rel=5e-3)
    assert "step_cf_ff" not in decay.measure(table(t, v=y), START, "v")


@pytest.mark.parametrize("charge", [0.0, -0.25e-15, 2.5e-10])
def test_charge_out_of_range_fails(charge):
    t, y = step(1e-6)
    with pytest.raises(MeasureError, match="charge"):
        decay.measure(table(t, v=y), START, "v", charge=charge)


def test_uneven_sampling():
    t, y = step(1.13e-6, jitter=0.45)
    assert decay.measure(table(t, v=y), START, "v")["tau_us"] == pytest.approx(1.13, rel=1e-3)


def test_nominal_and_tolerance_are_options():
    t, y = step(1.3e-6)
    assert decay.measure(table(t, v=y), START, "v", nominal_us=1.2, within=0.1)["tau_within"] == 1
    assert decay.measure(table(t, v=y), START, "v", nominal_us=1.2, within=0.05)["tau_within"] == 0
    assert decay.measure(table(t, v=y), START, "v", nominal_us=1.45, within=0.1)["tau_within"] == 0


def test_record_ending_before_22_percent_fails():
    t, y = step(1e-6, end=START + 1.3e-6)
    with pytest.raises(MeasureError, match="never falls to 0.22"):
        decay.measure(table(t, v=y), START, "v")


def test_no_step_fails():
    t, y = step(1e-6, amplitude=0.0)
    with pytest.raises(MeasureError, match="no peak|no pulse"):
        decay.measure(table(t, v=y), START, "v")


def test_empty_baseline_window_fails():
    t, y = step(1e-6)
    with pytest.raises(MeasureError, match="holds 0 samples"):
        decay.measure(table(t, v=y), START + 0.5e-9, "v", idle=0.3e-9)


def test_command(tmp_path):
    t, y = step(0.97e-6, polarity=1)
    path = write(tmp_path / "decay.txt", ["time", "v(xch.csa_out)"], [t, y])
    command = [sys.executable, "-m", "gisanode.decay", str(path), "--start", str(START), "--column", "v(xch.csa_out)"]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("tau_us = 0.97") and lines[1] == "tau_within = 1"
    done = subprocess.run(command + ["--nominal", "1.3", "--within", "0.2"], capture_output=True, text=True)
    assert done.stdout.splitlines()[1] == "tau_within = 0"
    done = subprocess.run(command[:-1] + ["v(csa_out)"], capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "no column v(csa_out)" in done.stderr
