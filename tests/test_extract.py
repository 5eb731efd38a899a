import numpy as np
import pytest

from gisanode import extract, model
from gisanode.errors import MeasureError

START = 2e-6
WIDTH = 5e-9


def base_parameters(**changes):
    values = dict(cf=50e-15, tau=1e-6, rise=4e-9, pz_capacitance=20.0, pz_conductance=20.0, rt=240e3, tau0=28e-9,
                  q=0.707, opamp_gain=400.0, gbw=1.2e9, c_sum=1e-12, ro_co=42e-9, follower_gain=0.87,
                  follower_pole=0.6e-9, c_total=1.6e-12, series_white=2e-18, flicker_1mhz=4e-18, flicker_slope=0.84,
                  leakage=1e-9, pedestal=2e-9, temperature=300.15, shaper_frequency=[1e3, 1e9],
                  shaper_density=[1e-16, 1e-16], charge_width=WIDTH)
    values.update(changes)
    return model.Parameters(**values)


def record(end=12e-6, step=2e-9):
    return np.arange(0, end, step)


# charge amplifier step

@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("tau,cf", [(1.0e-6, 50e-15), (0.5e-6, 25e-15)])
def test_charge_amplifier_fit_returns_known_constants(polarity, tau, cf):
    t = record()
    charge = 0.25e-15
    step = extract.charge_amplifier_step(t - START, charge / cf, tau, 4e-9, WIDTH)
    drift = -0.02 * charge / cf * -np.expm1(-np.maximum(t - START, 0) / tau)
    v = 0.65 + polarity * (step + drift)
    fitted_cf, fitted_tau, rise, sign = extract.fit_charge_amplifier(t, v, START, charge, WIDTH)
    assert sign == polarity
    assert fitted_cf == pytest.approx(cf, rel=0.01, abs=0)
    assert fitted_tau == pytest.approx(tau, rel=0.01, abs=0)
    assert rise == pytest.approx(4e-9, rel=0.1, abs=0)


def test_charge_amplifier_fit_refuses_a_record_that_ends_early():
    t = record(end=3e-6)
    v = 0.65 + extract.charge_amplifier_step(t - START, 5e-3, 1e-6, 4e-9, WIDTH)
    with pytest.raises(MeasureError, match="ends"):
        extract.fit_charge_amplifier(t, v, START, 0.25e-15, WIDTH)


def test_charge_amplifier_fit_refuses_non_finite_samples():
    t = record()
    v = 0.65 + extract.charge_amplifier_step(t - START, 5e-3, 1e-6, 4e-9, WIDTH)
    v[3000] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        extract.fit_charge_amplifier(t, v, START, 0.25e-15, WIDTH)


def test_charge_amplifier_fit_refuses_a_flat_record():
    t = record()
    with pytest.raises(MeasureError):
        extract.fit_charge_amplifier(t, np.full_like(t, 0.65), START, 0.25e-15, WIDTH)


# pole-zero current

def pole_zero_current(t, charge, k_c, k_m, tau, rise):
    """Q (k_c s tau + k_m) / ((1 + s tau)(1 + s rise)) for a boxed charge, by partial fractions."""
    x = t - START
    fast = (k_c * tau - k_m * rise) / (tau - rise) / rise * extract.boxed_exponential(x, rise, WIDTH)
    tail = (k_m - k_c) / (tau - rise) * extract.boxed_exponential(x, tau, WIDTH)
    return charge * (fast + tail)


@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("k_c,k_m", [(20.0, 19.0), (19.0, 21.0), (10.0, 10.0)])
def test_pole_zero_ratios_return_known_ratios(polarity, k_c, k_m):
    t = record(step=0.5e-9)
    charge, tau, rise = 0.25e-15, 1e-6, 4e-9
    drift = -0.3e-9 * 0.25 * -np.expm1(-np.maximum(t - START, 0) / tau)
    current = -26e-9 + polarity * (pole_zero_current(t, charge, k_c, k_m, tau, rise) + drift)
    found_c, found_m = extract.pole_zero_ratios(t, current, START, charge, tau, rise, polarity)
    assert found_c == pytest.approx(k_c, rel=0.01, abs=0)
    assert found_m == pytest.approx(k_m, rel=0.01, abs=0)


def test_pole_zero_ratios_refuse_a_current_against_the_step():
    t = record(step=0.5e-9)
    current = pole_zero_current(t, 0.25e-15, 20.0, 20.0, 1e-6, 4e-9)
    with pytest.raises(MeasureError, match="positive"):
        extract.pole_zero_ratios(t, current, START, 0.25e-15, 1e-6, 4e-9, -1)


def test_pole_zero_ratios_refuse_a_tail_window_inside_the_rise():
    t = record(step=0.5e-9)
    current = pole_zero_current(t, 0.25e-15, 20.0, 20.0, 1e-6, 40e-9)
    with pytest.raises(MeasureError, match="rises"):
        extract.pole_zero_ratios(t, current, START, 0.25e-15, 1e-6, 40e-9, 1, tail_from=0.3e-6)


# op-amp and low-pass transfers

FREQUENCY = np.logspace(3, 10, 141)


@pytest.mark.parametrize("gain,gbw", [(400.0, 1.2e9), (200.0, 0.6e9)])
def test_open_loop_returns_gain_and_gbw(gain, gbw):
    s = 2j * np.pi * FREQUENCY
    a = gain / (1 + s * gain / (2 * np.pi * gbw)) + 0.3
    v_sum = 1e3 / (1 + s * 1e-7)
    found_gain, found_gbw = extract.open_loop(FREQUENCY, v_sum, -a * v_sum)
    assert found_gain == pytest.approx(gain + 0.3, rel=1e-3, abs=0)
    assert found_gbw == pytest.approx(gbw, rel=0.02, abs=0)


def test_open_loop_refuses_an_output_in_phase():
    s = 2j * np.pi * FREQUENCY
    a = 400 / (1 + s * 400 / (2 * np.pi * 1e9))
    with pytest.raises(MeasureError, match="antiphase"):
        extract.open_loop(FREQUENCY, np.ones_like(s), a)


def test_open_loop_refuses_a_gain_that_never_falls():
    with pytest.raises(MeasureError, match="stays above"):
        extract.open_loop(FREQUENCY, np.ones_like(FREQUENCY), -400 * np.ones_like(FREQUENCY))


@pytest.mark.parametrize("gain,constant", [(0.87, 42e-9), (1.0, 0.6e-9), (0.5, 84e-9)])
def test_single_pole_returns_gain_and_time_constant(gain, constant):
    ratio = gain / (1 + 2j * np.pi * FREQUENCY * constant)
    found_gain, found_constant = extract.single_pole(FREQUENCY, ratio)
    assert found_gain == pytest.approx(gain, rel=1e-4, abs=0)
    assert found_constant == pytest.approx(constant, rel=0.01, abs=0)


def test_single_pole_refuses_a_transfer_without_its_corner():
    ratio = 0.87 / (1 + 2j * np.pi * FREQUENCY * 1e-12)
    with pytest.raises(MeasureError, match="-3 dB"):
        extract.single_pole(FREQUENCY, ratio)


def test_single_pole_refuses_an_inverting_transfer():
    ratio = -0.87 / (1 + 2j * np.pi * FREQUENCY * 42e-9)
    with pytest.raises(MeasureError, match="positive gain"):
        extract.single_pole(FREQUENCY, ratio)


# bridged-T

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("rt,tau0,q", [(240e3, 28e-9, 0.707), (120e3, 56e-9, 0.6)])
def test_shaper_fit_returns_known_constants(sign, rt, tau0, q):
    truth = base_parameters(rt=rt, tau0=tau0, q=q)
    grid, wave = model.pulse(truth, 20e-15, stage=lambda f, p: model.bridged_t(2j * np.pi * f, p))
    t = record(end=4e-6, step=1e-9)
    v = 1.1 + sign * np.interp(t - START, grid, wave)
    found = extract.fit_shaper(t, v, START, 20e-15, base_parameters())
    assert found == pytest.approx((rt, tau0, q), rel=0.01, abs=0)


def test_shaper_fit_refuses_a_record_without_a_pulse():
    t = record(end=4e-6, step=1e-9)
    with pytest.raises(MeasureError):
        extract.fit_shaper(t, np.full_like(t, 1.1), START, 20e-15, base_parameters())


# input noise

def input_spectra(frequency, parallel, ct, white, flicker, slope, added):
    omega = 2 * np.pi * frequency
    series = white + flicker * (1e6 / frequency) ** slope
    return (np.sqrt(parallel + (omega * ct) ** 2 * series), np.sqrt(parallel + (omega * (ct + added)) ** 2 * series))


@pytest.mark.parametrize("ct,slope", [(1.6e-12, 0.84), (0.8e-12, 1.0)])
def test_input_noise_returns_known_densities(ct, slope):
    f = np.logspace(3, 9, 121)
    base, wide = input_spectra(f, 3e-27, ct, 2e-18, 5e-18, slope, 0.4e-12)
    found = extract.input_noise(f, base, wide, 0.4e-12)
    assert found["c_total"] == pytest.approx(ct, rel=0.01, abs=0)
    assert found["series_white"] == pytest.approx(2e-18, rel=0.02, abs=0)
    assert found["flicker_1mhz"] == pytest.approx(5e-18, rel=0.02, abs=0)
    assert found["flicker_slope"] == pytest.approx(slope, abs=0.01)
    assert found["parallel"] == pytest.approx(3e-27, rel=0.02, abs=0)


def test_input_noise_refuses_spectra_that_the_capacitance_does_not_raise():
    f = np.logspace(3, 9, 121)
    base, _ = input_spectra(f, 3e-27, 1.6e-12, 2e-18, 5e-18, 0.84, 0.4e-12)
    with pytest.raises(MeasureError, match="does not raise"):
        extract.input_noise(f, base, base, 0.4e-12)


def test_input_noise_refuses_a_zero_density():
    f = np.logspace(3, 9, 121)
    base, wide = input_spectra(f, 3e-27, 1.6e-12, 2e-18, 5e-18, 0.84, 0.4e-12)
    base[10] = 0
    with pytest.raises(MeasureError, match="zero"):
        extract.input_noise(f, base, wide, 0.4e-12)


def test_input_noise_refuses_spectra_of_different_length():
    f = np.logspace(3, 9, 121)
    base, wide = input_spectra(f, 3e-27, 1.6e-12, 2e-18, 5e-18, 0.84, 0.4e-12)
    with pytest.raises(MeasureError, match="same frequencies"):
        extract.input_noise(f, base, wide[:-1], 0.4e-12)


def test_pedestal_from_a_known_parallel_density():
    q, k = model.ELECTRON, model.BOLTZMANN
    parallel = 4 * q * 1e-9 + 4 * q * 2e-9 + 4 * k * 300 * 50e-15 / 1e-6
    assert extract.pedestal(parallel, 1e-9, 50e-15, 1e-6, 300) == pytest.approx(2e-9, rel=1e-6, abs=0)
    assert extract.pedestal(parallel, 2e-9, 50e-15, 1e-6, 300) == pytest.approx(1e-9, rel=1e-6, abs=0)


def test_pedestal_refuses_a_density_below_the_leakage():
    with pytest.raises(MeasureError, match="below"):
        extract.pedestal(1e-28, 1e-9, 50e-15, 1e-6, 300)
