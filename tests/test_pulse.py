import subprocess
import sys

import numpy as np
import pytest

from gisanode import pulse
from gisanode.errors import MeasureError
from synthetic import CHARGES, FIRST, SPACING, TAIL_DELAY, bump, gauss, pulse_table, train, write

GAIN = 0.1  # V/fC
COLUMNS = dict(output="v(out)", opamp="v(xch.amp)", supply="i(vsupply)", vdd="v(vdd)")


def measure(t, out, charges=CHARGES, **options):
    columns = {key: options.pop(key) for key in ("opamp", "supply", "vdd") if key in options}
    return pulse.measure(pulse_table(t, out, **columns), charges, options.pop("first", FIRST),
                         options.pop("spacing", SPACING), **COLUMNS, **options)


def hat(x, i, j):
    """Element (i, j) of the hat matrix of a straight-line least-squares fit on abscissae x."""
    x = np.asarray(x)
    centred = x - x.mean()
    return 1 / x.size + centred[i] * centred[j] / np.sum(centred ** 2)


@pytest.mark.parametrize("polarity", [-1, 1])
def test_gain_of_a_linear_channel(polarity):
    t, out = train([GAIN * q for q in CHARGES], polarity=polarity)
    figures = measure(t, out)
    assert list(figures) == ["gain_mv_fc", "inl_pct", "undershoot_pct", "peaking_ns", "power_mw", "opamp_min_v"]
    assert figures["gain_mv_fc"] == pytest.approx(100.0, rel=1e-4)
    assert figures["inl_pct"] < 1e-3


def test_offset_does_not_change_gain():
    # amplitudes on a line that misses the origin by 3 mV: the origin point pulls the fit, by a known amount
    x = [0.0] + CHARGES
    amplitudes = [GAIN * q + 3e-3 for q in CHARGES]
    t, out = train(amplitudes)
    figures = measure(t, out)
    y = np.array([0.0] + [1e3 * a for a in amplitudes])
    slope = np.sum((np.array(x) - np.mean(x)) * (y - y.mean())) / np.sum((np.array(x) - np.mean(x)) ** 2)
    assert figures["gain_mv_fc"] == pytest.approx(slope, rel=1e-4)
    assert 100.5 < figures["gain_mv_fc"] < 101.5


@pytest.mark.parametrize("polarity", [-1, 1])
@pytest.mark.parametrize("bent", [0, 4])
def test_inl_of_one_bent_amplitude(polarity, bent):
    # one amplitude bent by 1% of full scale (2 fC): its residual is (1 - h_jj) of the bend
    x = [0.0] + CHARGES
    j = bent + 1
    bend = 0.01 * GAIN * 2.0
    amplitudes = [GAIN * q for q in CHARGES]
    amplitudes[bent] += bend
    t, out = train(amplitudes, polarity=polarity)
    figures = measure(t, out)
    full_scale = GAIN * 2.0 + bend * hat(x, len(x) - 1, j)
    expected = 100 * (1 - hat(x, j, j)) * bend / full_scale
    assert figures["inl_pct"] == pytest.approx(expected, rel=1e-3)
    assert 0.25 < figures["inl_pct"] < 0.75


def test_inl_picks_the_largest_residual_in_either_order():
    first_worse = [GAIN * q for q in CHARGES]
    first_worse[0] *= 1.04
    first_worse[3] *= 0.995
    last_worse = [GAIN * q for q in CHARGES]
    last_worse[0] *= 0.995
    last_worse[4] *= 1.03
    results = []
    for amplitudes in (first_worse, last_worse):
        t, out = train(amplitudes)
        figures = measure(t, out)
        x = np.array([0.0] + CHARGES)
        y = np.array([0.0] + amplitudes) * 1e3
        fit = np.polyfit(x, y, 1)
        residual = y - np.polyval(fit, x)
        results.append((figures["inl_pct"], 100 * np.abs(residual).max() / np.polyval(fit, 2.0), np.argmax(np.abs(residual))))
    assert results[0][2] == 1 and results[1][2] == 5
    for measured, expected, _ in results:
        assert measured == pytest.approx(expected, rel=1e-3)


def test_linearity_by_hand():
    # (0, 0), (1, 95), (2, 195): slope 97.5, intercept -5/6, largest residual -5/3 at 1 fC
    gain, offset, inl = pulse.linearity([1.0, 2.0], [95.0, 195.0])
    assert gain == pytest.approx(97.5)
    assert offset == pytest.approx(-5 / 6)
    assert inl == pytest.approx(100 * (5 / 3) / (195 - 5 / 6))


def test_linearity_counts_the_origin_residual():
    # every pulse 3 mV too large: the origin then has the largest residual, -1.7263 mV
    gain, offset, inl = pulse.linearity(CHARGES, [100 * q + 3 for q in CHARGES])
    assert gain == pytest.approx(100.884211, rel=1e-6)
    assert offset == pytest.approx(1.726316, rel=1e-5)
    assert inl == pytest.approx(100 * 1.726316 / (2 * 100.884211 + 1.726316), rel=1e-5)


@pytest.mark.parametrize("polarity", [-1, 1])
def test_undershoot_of_a_known_tail(polarity):
    # the 2 fC pulse has a 1.5% opposite tail; the others have 4% ones, which must not be reported
    # (what is left of the 1.5 fC pulse's tail 12 us later moves the figure by under 0.01)
    tails = [0.04, 0.04, 0.04, 0.04, 0.015]
    t, out = train([GAIN * q for q in CHARGES], polarity=polarity, tails=tails)
    assert measure(t, out)["undershoot_pct"] == pytest.approx(1.5, abs=0.01)
    t, out = train([GAIN * q for q in CHARGES], polarity=polarity, tails=[0, 0, 0, 0, 0.015])
    assert measure(t, out)["undershoot_pct"] == pytest.approx(1.5, abs=0.001)


@pytest.mark.parametrize("polarity", [-1, 1])
def test_no_undershoot_is_not_positive_and_not_the_pulse_edge(polarity):
    t, out = train([GAIN * q for q in CHARGES], polarity=polarity)
    undershoot = measure(t, out)["undershoot_pct"]
    assert -1e-3 < undershoot <= 0


@pytest.mark.parametrize("polarity", [-1, 1])
def test_slow_return_shows_as_negative_undershoot(polarity):
    # a same-sign tail of 0.5% still present 5 us after the peak is not undershoot: the figure is negative
    t, out = train([GAIN * q for q in CHARGES], polarity=polarity, tails=[0, 0, 0, 0, -0.005])
    figures = measure(t, out)
    window_end = figures["peaking_ns"] * 1e-9 + 5e-6
    assert figures["undershoot_pct"] == pytest.approx(-0.5 * bump(window_end - TAIL_DELAY), rel=1e-3)
    assert figures["undershoot_pct"] < -0.05


@pytest.mark.parametrize("sizes", [(0.012, 0.018), (0.018, 0.012)])
@pytest.mark.parametrize("polarity", [-1, 1])
def test_undershoot_picks_the_largest_opposite_excursion(sizes, polarity):
    t, out = train([GAIN * q for q in CHARGES], polarity=polarity)
    start = FIRST + 4 * SPACING
    amplitude = GAIN * 2.0
    out = out - polarity * amplitude * (sizes[0] * gauss(t, start + 1e-6) + sizes[1] * gauss(t, start + 3e-6))
    # larger opposite excursions at the charge's start and beyond the 5 us window do not count
    out = out - polarity * amplitude * (0.05 * gauss(t, start + 5e-9, 2e-9) + 0.05 * gauss(t, start + 5.5e-6))
    assert measure(t, out)["undershoot_pct"] == pytest.approx(1.8, abs=0.005)


def test_undershoot_comes_from_the_largest_charge_wherever_it_is():
    charges = [2.0, 0.25, 1.0, 1.5, 0.5]
    tails = [0.01, 0.03, 0.03, 0.03, 0.03]
    t, out = train([GAIN * q for q in charges], tails=tails)
    figures = measure(t, out, charges=charges)
    assert figures["undershoot_pct"] == pytest.approx(1.0, abs=0.005)
    assert figures["gain_mv_fc"] == pytest.approx(100.0, rel=1e-4)


@pytest.mark.parametrize("polarity", [-1, 1])
@pytest.mark.parametrize("jitter", [0.0, 0.4])
def test_peaking_time_of_the_1_fc_pulse(polarity, jitter):
    peakings = [40e-9, 44e-9, 47.3e-9, 52e-9, 60e-9]
    t, out = train([GAIN * q for q in CHARGES], polarity=polarity, peaking=peakings, jitter=jitter)
    assert measure(t, out)["peaking_ns"] == pytest.approx(47.3, abs=0.1)
    assert measure(t, out, peaking_charge=2.0)["peaking_ns"] == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("sign", [-1, 1])
def test_power_in_the_idle_window_before_the_first_pulse(sign):
    t, out = train([GAIN * q for q in CHARGES])
    supply = np.where(t < 10e-6, -5e-3, -1.2e-3) * sign
    supply = np.where(t > FIRST + 10e-9, -3e-3, supply)
    vdd = np.where(t < 10e-6, 1.0, 1.8)
    assert measure(t, out, supply=supply, vdd=vdd)["power_mw"] == pytest.approx(2.16, rel=1e-9)


@pytest.mark.parametrize("depths", [(0.30, 0.25), (0.25, 0.30)])
def test_opamp_minimum_during_the_largest_pulse(depths):
    t, out = train([GAIN * q for q in CHARGES])
    start = FIRST + 4 * SPACING
    opamp = 0.9 - (0.9 - depths[0]) * gauss(t, start + 60e-9, 20e-9) - (0.9 - depths[1]) * gauss(t, start + 2e-6)
    opamp = opamp - 0.8 * gauss(t, FIRST + 2 * SPACING + 60e-9, 20e-9)  # lower, but during the 1 fC pulse
    assert measure(t, out, opamp=opamp)["opamp_min_v"] == pytest.approx(0.25, abs=1e-6)


def test_flat_output_has_no_pulse():
    t, out = train([0.0] * 5)
    with pytest.raises(MeasureError, match="no peak inside|no pulse"):
        measure(t, out)
    ripple = out + 1e-9 * np.sin(t * 2 * np.pi / 37e-9)
    with pytest.raises(MeasureError, match="no pulse"):
        measure(t, ripple)


def test_missing_pulse_fails():
    amplitudes = [GAIN * q for q in CHARGES]
    amplitudes[2] = 0.0
    t, out = train(amplitudes)
    with pytest.raises(MeasureError, match=r"pulse 3 \(1 fC"):
        measure(t, out)


def test_pulses_of_both_signs_fail():
    # the 0.25 fC pulse made positive: three times its size added upward
    t, out = train([GAIN * q for q in CHARGES])
    _, flipped = train([3 * GAIN * CHARGES[0]] + [0.0] * 4, polarity=1, baseline=0.0)
    with pytest.raises(MeasureError, match="the 0.25 fC pulse has the opposite sign"):
        measure(t, out + flipped)


def test_truncated_record_fails():
    t, out = train([GAIN * q for q in CHARGES], end=FIRST + 4 * SPACING + 3e-6)
    with pytest.raises(MeasureError, match="undershoot window .* not inside the record"):
        measure(t, out)
    t, out = train([GAIN * q for q in CHARGES], end=FIRST + 4 * SPACING + 0.5e-6)
    with pytest.raises(MeasureError, match="peak search window .* not inside the record"):
        measure(t, out)


def test_record_starting_late_fails():
    t, out = train([GAIN * q for q in CHARGES])
    keep = t > FIRST - 0.5e-6
    with pytest.raises(MeasureError, match="idle window .* not inside the record"):
        measure(t[keep], out[keep])


def test_empty_windows_fail():
    t, out = train([GAIN * q for q in CHARGES])
    with pytest.raises(MeasureError, match="idle window .* holds 0 samples"):
        measure(t, out, first=FIRST + 0.5e-9, idle=0.3e-9)
    with pytest.raises(MeasureError, match="power window .* holds 0 samples"):
        measure(t, out, first=FIRST + 0.5e-9, idle=1e-6, power_window=0.3e-9)
    hole = (t > FIRST - 1.1e-6) & (t < FIRST + 0.1e-9)
    with pytest.raises(MeasureError, match="holds 0 samples"):
        measure(t[~hole], out[~hole])


def test_undershoot_window_reaching_the_next_pulse_fails():
    charges = [0.25, 0.5, 2.0, 1.0, 1.5]
    t, out = train([GAIN * q for q in charges], spacing=4e-6)
    with pytest.raises(MeasureError, match="after the next pulse starts"):
        measure(t, out, charges=charges, spacing=4e-6)


@pytest.mark.parametrize("options, message", [
    (dict(charges=[0.25e-15, 0.5e-15, 1e-15, 1.5e-15, 2e-15]), "in fC"),
    (dict(charges=[0.25, 0.5, 0.5, 1.5, 2.0]), "repeat"),
    (dict(peaking_charge=0.75), "not one of"),
    (dict(spacing=1.5e-6), "shorter than idle"),
    (dict(idle=0.0), "idle must be positive"),
])
def test_bad_options_fail(options, message):
    t, out = train([GAIN * q for q in CHARGES])
    with pytest.raises(MeasureError, match=message):
        measure(t, out, **options)


def run(args, env=None):
    return subprocess.run([sys.executable, "-m", "gisanode.pulse", *args], capture_output=True, text=True, env=env)


ARGS = ["--charges", "0.25,0.5,1,1.5,2", "--first", "20e-6", "--spacing", "12e-6", "--output", "v(out)",
        "--opamp", "v(xch.amp)", "--supply", "i(vsupply)", "--vdd-node", "v(vdd)"]


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    t, out = train([GAIN * q for q in CHARGES], tails=[0.01] * 5)
    path = tmp_path_factory.mktemp("pulse") / "pulse.txt"
    names = ["time", "v(out)", "v(xch.amp)", "i(vsupply)", "v(vdd)"]
    return write(path, names, [t, out, 0.9 - 0.5 * (0.5 - out), np.full_like(t, -1e-3), np.full_like(t, 1.8)])


def test_command_prints_every_figure(record):
    done = run([str(record)] + ARGS)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["gain_mv_fc", "inl_pct", "undershoot_pct", "peaking_ns", "power_mw", "opamp_min_v"]
    assert float(figures["gain_mv_fc"]) == pytest.approx(100, rel=1e-4)
    assert float(figures["undershoot_pct"]) == pytest.approx(1.0, abs=0.01)
    assert float(figures["peaking_ns"]) == pytest.approx(47.3, abs=0.1)
    assert float(figures["power_mw"]) == pytest.approx(1.8)
    assert float(figures["opamp_min_v"]) == pytest.approx(0.9 - 0.5 * 0.2, abs=1e-4)
    assert done.stderr == ""


def test_command_reads_from_signoff_dir(record):
    (record.parent / "run.log").write_text("No. of Data Rows : 1\n")
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(record.parent)}
    done = run([record.name] + ARGS, env=env)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("gain_mv_fc = ")


def test_command_fails_on_missing_file_and_column(record, tmp_path):
    done = run([str(tmp_path / "absent.txt")] + ARGS)
    assert done.returncode != 0 and done.stdout == "" and "cannot read" in done.stderr
    done = run([str(record)] + ARGS[:-1] + ["v(vdd_missing)"])
    assert done.returncode != 0 and done.stdout == "" and "no column v(vdd_missing)" in done.stderr


def test_command_fails_on_a_garbled_line(record, tmp_path):
    lines = record.read_text().splitlines()
    lines[5000] = lines[5000][:20] + "#garbled"
    bad = tmp_path / "garbled.txt"
    bad.write_text("\n".join(lines) + "\n")
    done = run([str(bad)] + ARGS)
    assert done.returncode != 0 and done.stdout == "" and ":5001:" in done.stderr
