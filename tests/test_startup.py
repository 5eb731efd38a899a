import numpy as np
import pytest

from gisanode import startup
from gisanode.errors import MeasureError
from synthetic import table


def settling(tau, step, reference=0.45, end=2e-3, dt=0.5e-6):
    t = np.arange(0.0, end + dt / 2, dt)
    return t, reference + step * np.exp(-t / tau), np.full_like(t, reference)


def test_exponential_approach():
    t, y, ref = settling(60e-6, 0.5)
    figures = startup.measure(table(t, y=y, y_ref=ref), [("y", "y_ref")], 2e-3)
    assert figures["settle_us"] == pytest.approx(60 * np.log(0.5 / 2e-3), abs=1.0)


@pytest.mark.parametrize("first, second", [(40e-6, 90e-6), (90e-6, 40e-6)])
def test_the_later_signal_sets_the_time(first, second):
    t, a, a_ref = settling(first, -0.3, reference=0.5)
    _, b, b_ref = settling(second, 0.8, reference=1.0)
    figures = startup.measure(table(t, a=a, a_ref=a_ref, b=b, b_ref=b_ref), [("a", "a_ref"), ("b", "b_ref")], 2e-3)
    slow, step = max((first, 0.3), (second, 0.8))
    assert figures["settle_us"] == pytest.approx(1e6 * slow * np.log(step / 2e-3), abs=1.0)


def test_a_late_excursion_counts():
    t, y, ref = settling(20e-6, 0.5)
    y = y + 0.01 * ((t > 900e-6) & (t < 910e-6))
    assert startup.measure(table(t, y=y, y_ref=ref), [("y", "y_ref")], 2e-3)["settle_us"] == pytest.approx(910, abs=1)


def test_no_settling_fails():
    t, y, ref = settling(1e-3, 0.5)
    with pytest.raises(MeasureError):
        startup.measure(table(t, y=y, y_ref=ref), [("y", "y_ref")], 2e-3)


def test_missing_column_fails():
    t, y, ref = settling(60e-6, 0.5)
    with pytest.raises(MeasureError):
        startup.measure(table(t, y=y), [("y", "y_ref")], 2e-3)


def delayed(tau, step, start, reference=0.45, end=2.5e-3, dt=0.5e-6):
    """Held at reference + step until start, then an exponential approach."""
    t = np.arange(0.0, end + dt / 2, dt)
    y = reference + step * np.exp(-np.clip(t - start, 0, None) / tau)
    return t, y, np.full_like(t, reference)


def test_time_counts_from_the_start_column():
    t, y, ref = delayed(60e-6, 0.5, 1e-3)
    figures = startup.measure(table(t, y=y, y_ref=ref, t0=np.full_like(t, 1e-3)), [("y", "y_ref")], 2e-3, start="t0")
    assert figures["settle_us"] == pytest.approx(60 * np.log(0.5 / 2e-3), abs=1.0)


def test_settled_before_the_start_reads_zero():
    t, y, ref = settling(20e-6, 0.5)
    figures = startup.measure(table(t, y=y, y_ref=ref, t0=np.full_like(t, 1e-3)), [("y", "y_ref")], 2e-3, start="t0")
    assert figures["settle_us"] == 0.0


@pytest.mark.parametrize("bad", [np.nan, 5.0])
def test_a_start_outside_the_record_or_not_a_number_fails(bad):
    t, y, ref = settling(60e-6, 0.5)
    with pytest.raises(MeasureError):
        startup.measure(table(t, y=y, y_ref=ref, t0=np.full_like(t, bad)), [("y", "y_ref")], 2e-3, start="t0")


def test_a_start_column_that_varies_fails():
    t, y, ref = settling(60e-6, 0.5)
    with pytest.raises(MeasureError):
        startup.measure(table(t, y=y, y_ref=ref, t0=t), [("y", "y_ref")], 2e-3, start="t0")


def test_window_close_time():
    t, y, ref = settling(20e-6, 0.5)
    por = np.where((t > 50e-6) & (t < 350e-6), 1.8, 0.0)
    figures = startup.measure(table(t, y=y, y_ref=ref, por=por), [("y", "y_ref")], 2e-3, window=("por", 0.9))
    assert figures["window_us"] == pytest.approx(350, abs=1)


@pytest.mark.parametrize("por_level", [0.0, 1.8])
def test_a_window_never_opened_or_still_open_fails(por_level):
    t, y, ref = settling(20e-6, 0.5)
    with pytest.raises(MeasureError):
        startup.measure(table(t, y=y, y_ref=ref, por=np.full_like(t, por_level)), [("y", "y_ref")], 2e-3,
                        window=("por", 0.9))


def test_garbled_window_level_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time y y_ref por\n0 0.5 0.45 0\n1e-3 0.45 0.45 0\n")
    with pytest.raises(MeasureError):
        startup.main([str(path), "--pair", "y", "y_ref", "--window", "por", "high"])


def swing_record(dt=0.5e-6):
    """CSA output that crosses its operating point during the ramp, rests near the rail, then settles with a
    +35 mV bump and a -12 mV dip."""
    t = np.arange(0.0, 400e-6 + dt / 2, dt)
    reference = np.full_like(t, 0.65)
    y = np.interp(t, [0, 5e-6, 10e-6, 40e-6, 60e-6, 100e-6, 140e-6, 180e-6, 400e-6],
                  [0.0, 0.65, 1.6, 1.6, 0.655, 0.685, 0.638, 0.65, 0.65])
    return t, y, reference


@pytest.mark.parametrize("polarity", [1, -1])
def test_swing_after_the_band_is_entered(polarity):
    t, y, ref = swing_record()
    y = ref + polarity * (y - ref)
    figures = startup.measure(table(t, y=y, y_ref=ref, t0=np.full_like(t, 10e-6)), [("y", "y_ref")], 2e-3,
                              start="t0", swing_pair=("y", "y_ref"))
    assert figures["csa_swing_mv"] == pytest.approx(35.0, abs=0.1)


def test_swing_counts_only_after_the_start():
    t, y, ref = swing_record()
    figures = startup.measure(table(t, y=y, y_ref=ref), [("y", "y_ref")], 2e-3, swing_pair=("y", "y_ref"))
    assert figures["csa_swing_mv"] == pytest.approx(950.0, abs=0.1)


def test_swing_of_a_signal_that_never_comes_near_fails():
    t, y, ref = swing_record()
    y = np.where(t > 45e-6, 0.675, y)
    with pytest.raises(MeasureError):
        startup.measure(table(t, y=y, y_ref=ref, t0=np.full_like(t, 10e-6)), [("y", "y_ref")], 30e-3,
                        start="t0", swing_pair=("y", "y_ref"))


def test_swing_without_its_reference_fails():
    t, y, ref = swing_record()
    with pytest.raises(MeasureError):
        startup.measure(table(t, y=y, y_ref=ref), [("y", "y_ref")], 2e-3, swing_pair=("y", "csa_ref"))


def test_garbled_swing_input_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time y y_ref\n0 0.5 0.45\n1e-3 0.45 nan\n")
    with pytest.raises(MeasureError):
        startup.main([str(path), "--pair", "y", "y_ref", "--swing", "y", "y_ref"])


def test_swing_column_missing_from_the_file_fails(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time y y_ref\n0 0.5 0.45\n1e-3 0.45 0.45\n")
    with pytest.raises(MeasureError):
        startup.main([str(path), "--pair", "y", "y_ref", "--swing", "v(xch.csa_out)", "csa_ref"])
