import numpy as np
import pytest

from gisanode import recovery
from gisanode.errors import MeasureError
from synthetic import crrc, gauss, grid, table, write

PEAKING = 47.3e-9
BASELINE = 0.56
REFERENCE, START = 5e-6, 15e-6
DELAYS = [10e-6, 20e-6, 40e-6]


def pulses(t, charges, polarity=-1):
    """Output of CR-RC^4 pulses, (start, amplitude in V) each."""
    y = np.zeros_like(t)
    for start, amplitude in charges:
        y += polarity * amplitude * crrc(t - start, PEAKING)
    return y


def steps(t, levels):
    """Piecewise constant, (from, value) each, zero before the first."""
    y = np.zeros_like(t)
    for begin, value in levels:
        y = np.where(t >= begin, value, y)
    return y


# overload

def overload_table(gains=(80.0, 95.0, 102.0), shifts=(3e-3, 8e-3, 6e-3), polarity=-1, gate=17e-3, por=None,
                   clips=(), end=57e-6):
    t = grid(end)
    charges = [(REFERENCE, 0.1), (START, 0.5)] + [(START + d, 1e-3 * g) for d, g in zip(DELAYS, gains)]
    shift = steps(t, [(15.5e-6, shifts[0]), (30e-6, shifts[1]), (50e-6, shifts[2])])
    out = BASELINE + pulses(t, charges, polarity) + shift
    rise = START + 5e-9
    csa = 0.675 + 0.8 * np.where(t >= rise, np.clip(1 - (t - rise) / 20e-6, 0, None), 0)
    source = np.zeros_like(t)
    for begin, length in clips:
        source = np.where((t >= begin) & (t < begin + length), -0.06, source)
    gate = [(START + 1e-6, gate)] if np.isscalar(gate) else gate
    vg = 0.80 + steps(t, gate)
    window = np.zeros_like(t) if por is None else por(t)
    return table(t, **{"v(out)": out, "v(in)": source, "v(xch.csa_out)": csa, "v(xch.vg)": vg, "v(xch.por)": window})


def measure_overload(data, **options):
    return recovery.overload(data, "v(out)", "v(in)", "v(xch.csa_out)", "v(xch.vg)", "v(xch.por)", REFERENCE,
                             START, DELAYS, **options)


@pytest.mark.parametrize("polarity", [-1, 1])
def test_overload_shifts_and_gains(polarity):
    figures = measure_overload(overload_table(polarity=polarity))
    assert figures["gain_before_mv_fc"] == pytest.approx(100.0, rel=1e-4)
    assert [figures[f"gain_{d}us_mv_fc"] for d in (10, 20, 40)] == pytest.approx([80.0, 95.0, 102.0], rel=1e-4)
    assert [figures[f"shift_{d}us_mv"] for d in (10, 20, 40)] == pytest.approx([3.0, 8.0, 6.0], abs=1e-3)


def test_a_negative_shift_keeps_its_sign():
    figures = measure_overload(overload_table(shifts=(-4e-3, -2e-3, 1e-3)))
    assert [figures[f"shift_{d}us_mv"] for d in (10, 20, 40)] == pytest.approx([-4.0, -2.0, 1.0], abs=1e-3)


def test_csa_peak_and_return():
    figures = measure_overload(overload_table())
    assert figures["csa_peak_mv"] == pytest.approx(800.0, abs=0.1)
    assert figures["csa_return_us"] == pytest.approx(0.005 + 20 * (1 - 0.01 / 0.8), abs=0.002)


def test_a_quiet_overload_does_not_restart():
    figures = measure_overload(overload_table())
    assert figures["vg_shift_mv"] == pytest.approx(17.0, abs=1e-6)
    assert figures["clip_us"] == 0.0
    assert figures["por_max_v"] == 0.0
    assert figures["restart"] == 0


@pytest.mark.parametrize("gate", [60e-3, -60e-3])
def test_a_gate_moved_past_50_mv_restarts(gate):
    figures = measure_overload(overload_table(gate=gate))
    assert figures["vg_shift_mv"] == pytest.approx(1e3 * gate, abs=1e-6)
    assert figures["restart"] == 1


@pytest.mark.parametrize("clips, longest", [
    ([(15e-6, 2e-6), (18e-6, 6e-6)], 6.0),
    ([(15e-6, 6e-6), (22e-6, 2e-6)], 6.0),
    ([(15e-6, 3e-6), (19e-6, 1e-6)], 3.0),
])
def test_the_longest_clip_counts(clips, longest):
    figures = measure_overload(overload_table(clips=clips))
    assert figures["clip_us"] == pytest.approx(longest, abs=2e-3)
    assert figures["restart"] == 0


def test_an_input_within_the_clip_band_is_not_clipped():
    data = overload_table()
    t = data.scale
    near = -0.8e-3 * ((t > START) & (t < START + 10e-6))
    data = table(t, **{name: (near if name == "v(in)" else data[name]) for name in data.names[1:]})
    assert measure_overload(data)["clip_us"] == 0.0


@pytest.mark.parametrize("first, second", [(30e-3, -55e-3), (-30e-3, 55e-3), (55e-3, -30e-3)])
def test_the_larger_gate_excursion_counts_in_either_order(first, second):
    gate = [(START + 1e-6, first), (START + 10e-6, second), (START + 30e-6, 0.0)]
    figures = measure_overload(overload_table(gate=gate))
    assert figures["vg_shift_mv"] == pytest.approx(1e3 * max(first, second, key=abs), abs=1e-6)
    assert figures["restart"] == 1


def test_a_reopened_window_restarts():
    figures = measure_overload(overload_table(por=lambda t: 1.8 * ((t > 30e-6) & (t < 300e-6))))
    assert figures["por_max_v"] == pytest.approx(1.8)
    assert figures["restart"] == 1


def test_a_window_before_the_overload_does_not_count():
    figures = measure_overload(overload_table(por=lambda t: 1.8 * (t < 2e-6)))
    assert figures["por_max_v"] == 0.0
    assert figures["restart"] == 0


def test_a_missing_charge_after_the_overload_fails():
    with pytest.raises(MeasureError, match="20us after the overload"):
        measure_overload(overload_table(gains=(80.0, 0.0, 102.0)))


def test_a_charge_of_the_other_sign_fails():
    data = overload_table(gains=(80.0, 0.0, 102.0))
    t = data.scale
    flipped = data["v(out)"] + pulses(t, [(START + 20e-6, 0.09)], polarity=1)
    data = table(t, **{name: (flipped if name == "v(out)" else data[name]) for name in data.names[1:]})
    with pytest.raises(MeasureError, match="opposite sign"):
        measure_overload(data)


def test_a_record_ending_before_the_last_charge_fails():
    with pytest.raises(MeasureError, match="not inside the record"):
        measure_overload(overload_table(end=55.5e-6))


def test_a_csa_that_never_returns_restarts():
    data = overload_table()
    t = data.scale
    stuck = 0.675 + 0.8 * (t > START + 5e-9) - 0.02 * (t > 50e-6)
    data = table(t, **{name: (stuck if name == "v(xch.csa_out)" else data[name]) for name in data.names[1:]})
    figures = measure_overload(data)
    assert figures["csa_peak_mv"] == pytest.approx(800.0, abs=1e-6)
    assert "csa_return_us" not in figures
    assert figures["restart"] == 1


@pytest.mark.parametrize("delays", [[10e-6, 10.5e-6, 40e-6], [10e-12, 20e-12, 40e-12], []])
def test_bad_delays_fail(delays):
    with pytest.raises(MeasureError):
        recovery.overload(overload_table(), "v(out)", "v(in)", "v(xch.csa_out)", "v(xch.vg)", "v(xch.por)",
                          REFERENCE, START, delays)


def test_extreme_by_hand():
    assert recovery.extreme(np.array([0.1, -0.3, 0.2])) == -0.3
    assert recovery.extreme(np.array([0.3, -0.2])) == 0.3
    assert recovery.extreme(np.array([-0.2, 0.3])) == 0.3


def test_longest_run_by_hand():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    assert recovery.longest_run(t, [0, 1, 1, 0, 1, 0, 0]) == 2.0
    assert recovery.longest_run(t, [1, 0, 0, 0, 1, 1, 1]) == 2.0
    assert recovery.longest_run(t, [0, 0, 0, 0, 0, 0, 0]) == 0.0


# supply step

def step_table(gain=90.0, spike=-30e-3, polarity=-1, supply_step=0.1):
    t = grid(57e-6)
    out = BASELINE + pulses(t, [(REFERENCE, 0.1), (55e-6, 1e-3 * gain)], polarity)
    out = out + steps(t, [(15.2e-6, 7.5e-3), (30e-6, 9.1e-3)]) + spike * gauss(t, 15.4e-6, 50e-9)
    vdd = 1.8 + supply_step * np.clip((t - START) / 0.3e-6, 0, 1)
    return table(t, **{"v(out)": out, "v(vdd)": vdd})


def measure_step(data, times=(5e-6, 30e-6), delay=40e-6):
    return recovery.supply_step(data, "v(out)", "v(vdd)", REFERENCE, START, list(times), delay)


@pytest.mark.parametrize("polarity", [-1, 1])
def test_step_shifts_and_gain(polarity):
    figures = measure_step(step_table(polarity=polarity))
    assert figures["gain_before_mv_fc"] == pytest.approx(100.0, rel=1e-4)
    assert figures["gain_40us_mv_fc"] == pytest.approx(90.0, rel=1e-4)
    assert figures["shift_5us_mv"] == pytest.approx(7.5, abs=1e-6)
    assert figures["shift_30us_mv"] == pytest.approx(9.1, abs=1e-6)
    assert figures["supply_step_mv"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("spike", [-30e-3, 30e-3])
def test_step_peak_keeps_its_sign(spike):
    figures = measure_step(step_table(spike=spike))
    assert figures["shift_peak_mv"] == pytest.approx(7.5 + 1e3 * spike, abs=0.01)


def test_a_baseline_time_after_the_last_charge_fails():
    with pytest.raises(MeasureError, match="must follow the last baseline time"):
        measure_step(step_table(), times=(5e-6, 45e-6))


def test_a_missing_charge_after_the_step_fails():
    with pytest.raises(MeasureError, match="40us after the step"):
        measure_step(step_table(gain=0.0))


# supply ripple

def ripple_table(amplitude, frequency, growth=0.0, crowded=False, end=65e-6, dt=5e-9):
    t = grid(end, dt, jitter=0.4)
    if crowded:
        extra = np.linspace(30e-6, 40e-6, 20001)
        t = np.unique(np.concatenate((t, extra)))
    running = t > 5e-6
    phase = 2 * np.pi * frequency * (t - 5e-6)
    vdd = 1.8 + 0.01 * np.sin(phase) * running
    envelope = amplitude * (1 + growth * (t - 25e-6) / 40e-6)
    out = BASELINE + 2e-4 * t / end + envelope * np.sin(phase - 1.1) * running
    return table(t, **{"v(out)": out, "v(vdd)": vdd, "ripple_hz": np.full_like(t, frequency)})


@pytest.mark.parametrize("frequency", [1e5, 1e6])
@pytest.mark.parametrize("crowded", [False, True])
def test_rejection_of_a_known_ripple(frequency, crowded):
    figures = recovery.ripple(ripple_table(0.5e-3, frequency, crowded=crowded), "v(out)", "v(vdd)", "ripple_hz", 25e-6)
    assert figures["supply_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["out_mv"] == pytest.approx(0.5, rel=1e-3)
    assert figures["rejection_db"] == pytest.approx(20 * np.log10(20), abs=0.01)


def test_a_growing_ripple_fails():
    with pytest.raises(MeasureError, match="not steady"):
        recovery.ripple(ripple_table(0.5e-3, 1e5, growth=0.5), "v(out)", "v(vdd)", "ripple_hz", 25e-6)


def test_too_few_periods_fail():
    with pytest.raises(MeasureError, match="periods"):
        recovery.ripple(ripple_table(0.5e-3, 1e5, end=40e-6), "v(out)", "v(vdd)", "ripple_hz", 25e-6)


def test_too_few_samples_a_period_fail():
    with pytest.raises(MeasureError, match="samples"):
        recovery.ripple(ripple_table(0.5e-3, 1e6, dt=200e-9), "v(out)", "v(vdd)", "ripple_hz", 25e-6)


def test_a_frequency_column_that_varies_fails():
    data = ripple_table(0.5e-3, 1e5)
    data = table(data.scale, **{"v(out)": data["v(out)"], "v(vdd)": data["v(vdd)"], "ripple_hz": 1e5 + data.scale})
    with pytest.raises(MeasureError, match="not one constant"):
        recovery.ripple(data, "v(out)", "v(vdd)", "ripple_hz", 25e-6)


# brown-out

DIP_FROM, DIP_TO = 10e-6, 64e-6
SIGNALS = [("out", "v(out)"), ("csa", "v(xch.csa_out)"), ("vg", "v(xch.vg)")]


def brownout_table(taus=(50e-6, 80e-6, 30e-6), por=None, dip_to=DIP_TO, end=2e-3):
    t = np.arange(0.0, end + 0.25e-6, 0.5e-6)
    columns = {}
    for (name, column), tau, level in zip(SIGNALS, taus, (0.56, 0.675, 0.80)):
        columns[column] = level + np.where(t >= DIP_FROM, 0.3, 0.0) * np.exp(-np.clip(t - dip_to, 0, None) / tau)
    columns["v(vdd)"] = np.where((t > DIP_FROM + 2e-6) & (t < dip_to - 2e-6), 0.0, 1.8)
    columns["v(xch.por)"] = np.zeros_like(t) if por is None else por(t)
    columns["dip_from"] = np.full_like(t, DIP_FROM)
    columns["dip_to"] = np.full_like(t, dip_to)
    return table(t, **columns)


def measure_brownout(data, band=2e-3):
    return recovery.brownout(data, SIGNALS, "v(vdd)", "v(xch.por)", "dip_from", "dip_to", band=band)


@pytest.mark.parametrize("taus", [(50e-6, 80e-6, 30e-6), (80e-6, 30e-6, 50e-6)])
def test_the_slowest_signal_sets_the_settle_time(taus):
    figures = measure_brownout(brownout_table(taus))
    expected = [1e6 * tau * np.log(0.3 / 2e-3) for tau in taus]
    for (name, _), value in zip(SIGNALS, expected):
        assert figures[f"{name}_settle_us"] == pytest.approx(value, abs=0.6)
    assert figures["settle_us"] == pytest.approx(max(expected), abs=0.6)
    assert figures["supply_min_v"] == 0.0


def test_window_opened_and_closed():
    figures = measure_brownout(brownout_table(por=lambda t: 1.8 * ((t > DIP_TO + 5e-6) & (t < DIP_TO + 345e-6))))
    assert figures["window_opened"] == 1
    assert figures["window_us"] == pytest.approx(345.0, abs=0.6)


def test_window_that_stays_shut():
    figures = measure_brownout(brownout_table(por=lambda t: 0.4 * (t > DIP_TO)))
    assert figures["window_opened"] == 0
    assert figures["por_max_v"] == pytest.approx(0.4)
    assert "window_us" not in figures


def test_window_still_open_at_the_end_fails():
    with pytest.raises(MeasureError, match="still open"):
        measure_brownout(brownout_table(por=lambda t: 1.8 * (t > DIP_TO)))


def test_a_signal_not_settled_at_the_end_fails():
    with pytest.raises(MeasureError, match=r"v\(xch.csa_out\): still"):
        measure_brownout(brownout_table(taus=(50e-6, 600e-6, 30e-6)))


def test_a_dip_that_ends_before_it_starts_fails():
    with pytest.raises(MeasureError, match="not after it starts"):
        measure_brownout(brownout_table(dip_to=5e-6))


# command line

def brownout_file(tmp_path, data):
    return str(write(tmp_path / "brownout.txt", data.names, [data.scale] + [data[name] for name in data.names[1:]]))


BROWNOUT_ARGS = ["--signal", "out", "v(out)", "--signal", "csa", "v(xch.csa_out)", "--signal", "vg", "v(xch.vg)",
                 "--supply", "v(vdd)", "--dip", "dip_from", "dip_to"]


def test_command_line_brownout(tmp_path):
    path = brownout_file(tmp_path, brownout_table())
    figures = recovery.main(["brownout", path, *BROWNOUT_ARGS, "--window", "v(xch.por)", "0.9"])
    assert figures["settle_us"] == pytest.approx(80 * np.log(0.3 / 2e-3), abs=0.6)


def test_command_line_garbled_window_level_fails(tmp_path):
    path = brownout_file(tmp_path, brownout_table())
    with pytest.raises(MeasureError, match="not a number"):
        recovery.main(["brownout", path, *BROWNOUT_ARGS, "--window", "v(xch.por)", "high"])


def test_command_line_missing_column_fails(tmp_path):
    data = brownout_table()
    path = str(write(tmp_path / "brownout.txt", data.names[:-1], [data.scale] + [data[n] for n in data.names[1:-1]]))
    with pytest.raises(MeasureError, match="dip_to"):
        recovery.main(["brownout", path, *BROWNOUT_ARGS, "--window", "v(xch.por)", "0.9"])


def test_command_line_garbled_file_fails(tmp_path):
    path = tmp_path / "overload.txt"
    path.write_text("time v(out) v(in) v(xch.csa_out) v(xch.vg) v(xch.por)\n0 0.5 0 0.6 0.8 0\n1e-9 0.5 nan 0.6 0.8 0\n")
    with pytest.raises(MeasureError, match="NaN"):
        recovery.main(["overload", str(path), "--output", "v(out)", "--input", "v(in)", "--csa", "v(xch.csa_out)",
                       "--gate", "v(xch.vg)", "--window", "v(xch.por)", "0.9", "--reference", "5e-6",
                       "--start", "15e-6", "--delays", "10e-6,20e-6,40e-6"])
