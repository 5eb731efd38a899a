import subprocess
import sys

import numpy as np
import pytest

from gisanode import noise
from gisanode.errors import MeasureError
from synthetic import grid, crrc, table, write

START = 5e-6
ELECTRONS_PER_FC = 1e-15 / 1.602176634e-19


def sweep(start, stop, per_decade=50):
    return np.logspace(np.log10(start), np.log10(stop), int(round(per_decade * np.log10(stop / start))) + 1)


def bandpass(f, corner=3e6, level=50e-9):
    """Density whose square is level**2 * x**2 / (1 + x**2)**2, x = f / corner."""
    x = f / corner
    return level * x / (1 + x ** 2)


def bandpass_power(f1, f2, corner=3e6, level=50e-9):
    def primitive(x):
        return 0.5 * (np.arctan(x) - x / (1 + x ** 2))

    return level ** 2 * corner * (primitive(f2 / corner) - primitive(f1 / corner))


def single_pulse(amplitude, polarity=-1):
    t = grid(START + 3e-6)
    return table(t, **{"v(out)": 0.5 + polarity * amplitude * crrc(t - START, 50e-9)})


def test_white_spectrum_integral_is_exact():
    f = sweep(1e3, 1e8)
    assert noise.noise_power(f, np.full_like(f, 20e-9)) == pytest.approx((20e-9) ** 2 * (1e8 - 1e3), rel=1e-12)


def test_one_over_f_integral_is_exact():
    f = sweep(10, 1e7, per_decade=10)
    assert noise.noise_power(f, np.sqrt(1e-12 / f)) == pytest.approx(1e-12 * np.log(1e6), rel=1e-12)


def test_bandpass_integral():
    f = sweep(1e2, 1e11)
    assert noise.noise_power(f, bandpass(f)) == pytest.approx(bandpass_power(1e2, 1e11), rel=5e-4)


def test_zero_density_point():
    f = np.array([1.0, 2.0, 3.0])
    assert noise.noise_power(f, np.array([0.0, 1.0, 1.0])) == pytest.approx(0.5 + 1.0)


@pytest.mark.parametrize("polarity", [-1, 1])
def test_enc_of_a_white_spectrum_and_a_known_pulse(polarity):
    # 1 mV rms at the output and 100 mV per fC: ENC = 1e-3 / (0.1 / 6241.5) electrons
    f = sweep(1e3, 1e8)
    density = np.full_like(f, 1e-3 / np.sqrt(1e8 - 1e3))
    figures = noise.measure(table(f, onoise_spectrum=density), single_pulse(0.1, polarity),
                            1e-15, START, "v(out)", edge_fraction=0)
    assert figures["noise_rms_mv"] == pytest.approx(1.0, rel=1e-9)
    assert figures["peak_mv"] == pytest.approx(100.0, rel=1e-5)
    assert figures["enc_e"] == pytest.approx(ELECTRONS_PER_FC / 100, rel=1e-5)


def test_enc_of_a_bandpass_spectrum():
    f = sweep(1e2, 1e11)
    figures = noise.measure(table(f, onoise_spectrum=bandpass(f)), single_pulse(0.08), 1e-15,
                            START, "v(out)")
    rms = np.sqrt(bandpass_power(1e2, 1e11))
    assert figures["noise_rms_mv"] == pytest.approx(1e3 * rms, rel=3e-4)
    assert figures["enc_e"] == pytest.approx(rms / (0.08 / ELECTRONS_PER_FC), rel=3e-4)


@pytest.mark.parametrize("start, stop, side", [(1e2, 3e6, "highest"), (3e6, 1e11, "lowest"), (1e3, 1e8, "highest")])
def test_sweep_that_cuts_the_noise_band_fails(start, stop, side):
    f = sweep(start, stop)
    density = bandpass(f) if stop != 1e8 else np.full_like(f, 1e-8)
    with pytest.raises(MeasureError, match=f"{side} frequency"):
        noise.measure(table(f, onoise_spectrum=density), single_pulse(0.1), 1e-15, START, "v(out)")


@pytest.mark.parametrize("charge", [1.0, 0.0, -1e-15])
def test_charge_must_be_in_coulombs(charge):
    f = sweep(1e2, 1e11)
    with pytest.raises(MeasureError, match="coulombs"):
        noise.measure(table(f, onoise_spectrum=bandpass(f)), single_pulse(0.1), charge, START, "v(out)")


def test_negative_density_fails():
    with pytest.raises(MeasureError, match="negative"):
        noise.noise_power(np.array([1.0, 2.0]), np.array([1.0, -1.0]))


def test_pulse_missing_fails():
    f = sweep(1e2, 1e11)
    with pytest.raises(MeasureError, match="no peak|no pulse"):
        noise.measure(table(f, onoise_spectrum=bandpass(f)), single_pulse(0.0), 1e-15, START, "v(out)")


def test_command(tmp_path):
    f = sweep(1e2, 1e11)
    spectrum = write(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], [f, bandpass(f)])
    t = grid(START + 3e-6)
    pulse = write(tmp_path / "pulse.txt", ["time", "v(out)"], [t, 0.5 - 0.1 * crrc(t - START, 50e-9)])
    command = [sys.executable, "-m", "gisanode.noise", str(spectrum), str(pulse), "--charge", "1e-15", "--start", str(START),
               "--output", "v(out)"]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert list(figures) == ["enc_e", "noise_rms_mv", "peak_mv"]
    rms = np.sqrt(bandpass_power(1e2, 1e11))
    assert figures["enc_e"] == pytest.approx(rms / (0.1 / ELECTRONS_PER_FC), rel=3e-4)
    assert figures["peak_mv"] == pytest.approx(100, rel=1e-5)
    swapped = subprocess.run(command[:3] + [str(pulse), str(spectrum)] + command[5:], capture_output=True, text=True)
    assert swapped.returncode != 0 and swapped.stdout == "" and "expected 'frequency'" in swapped.stderr
