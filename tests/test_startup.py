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
