import os
import subprocess

import numpy as np
import pytest

from gisanode import loop
from gisanode.errors import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def analytic_margin(dc_gain, first, second, load_ratio=1.0):
    frequency = np.logspace(0, 10, 400001)
    gain = two_pole(frequency, dc_gain, first, second) * load_ratio
    index = np.argmax(np.abs(gain) < 1)
    return 180 + np.degrees(np.angle(gain[index])), frequency[index]


@pytest.mark.parametrize("dc_gain, first, second", [(1000, 1e3, 1e6), (100, 1e4, 3e6), (1e4, 10, 1e7)])
def test_margin_of_a_two_pole_loop(dc_gain, first, second):
    frequency = np.logspace(0, 10, 501)
    margin, unity = loop.phase_margin(frequency, two_pole(frequency, dc_gain, first, second))
    expected, expected_unity = analytic_margin(dc_gain, first, second)
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_a_loop_below_unity_has_no_crossing():
    frequency = np.logspace(0, 9, 200)
    margin, unity = loop.phase_margin(frequency, two_pole(frequency, 0.7, 1e3, 1e6))
    assert margin == 180 and unity is None


def test_a_loop_still_above_unity_fails():
    frequency = np.logspace(0, 4, 50)
    with pytest.raises(MeasureError):
        loop.phase_margin(frequency, two_pole(frequency, 1e6, 1e3, 1e6))


def test_the_last_crossing_is_taken():
    frequency = np.logspace(0, 9, 901)
    gain = two_pole(frequency, 1000, 1e3, 1e6)
    peaked = gain * (1 + 30 * np.exp(-((np.log10(frequency) - 6.5) / 0.1) ** 2))
    margin, unity = loop.phase_margin(frequency, peaked)
    assert unity > 2e6


def test_tian_on_an_ngspice_run(tmp_path):
    deck = os.path.join(CASES, "tian_two_pole.sp")
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True, capture_output=True)
    names = ["v(x)", "v(y)", "i(vprobe)"]
    voltage_run = loop.read_complex(str(tmp_path / "loop_voltage.txt"), names)
    current_run = loop.read_complex(str(tmp_path / "loop_current.txt"), names)
    frequency, gain = loop.tian(voltage_run, current_run, *names)
    margin, unity = loop.phase_margin(frequency, gain)
    # the 100 Ohm driver into 10k || 10p divides the loop gain
    s = 2j * np.pi * unity
    load = 1 / (1 / 10e3 + s * 10e-12)
    expected, expected_unity = analytic_margin(1000, 1e3, 1e6, load / (load + 100))
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_a_tag_names_the_second_probe(tmp_path):
    deck = os.path.join(CASES, "tian_two_pole.sp")
    subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, check=True, capture_output=True)
    common = ["--drive", "v(x)", "--load", "v(y)", "--probe", "i(vprobe)",
              "--voltage", str(tmp_path / "loop_voltage.txt"), "--current", str(tmp_path / "loop_current.txt")]
    plain = loop.main(common)
    tagged = loop.main(common + ["--tag", "vg"])
    assert set(tagged) == {"pm_vg_deg", "dc_gain_vg_db", "ugf_vg_mhz"}
    assert tagged["pm_vg_deg"] == plain["pm_deg"]


def test_garbled_and_missing_inputs_fail(tmp_path):
    good = " frequency v(x) v(x)\n 1 0.5 0.1\n 10 0.4 0.2\n"
    (tmp_path / "good.txt").write_text(good)
    assert len(loop.read_complex(str(tmp_path / "good.txt"), ["v(x)"])["v(x)"]) == 2
    for name, text in [("short.txt", " frequency v(x) v(x)\n 1 0.5\n 10 0.4 0.2\n"),
                       ("word.txt", " frequency v(x) v(x)\n 1 0.5 abc\n 10 0.4 0.2\n"),
                       ("time.txt", " time v(x) v(x)\n 1 0.5 0.1\n 10 0.4 0.2\n"),
                       ("one.txt", " frequency v(x) v(x)\n 1 0.5 0.1\n")]:
        (tmp_path / name).write_text(text)
        with pytest.raises(MeasureError):
            loop.read_complex(str(tmp_path / name), ["v(x)"])
    with pytest.raises(MeasureError):
        loop.read_complex(str(tmp_path / "good.txt"), ["v(y)"])
    with pytest.raises(MeasureError):
        loop.read_complex(str(tmp_path / "absent.txt"), ["v(x)"])
