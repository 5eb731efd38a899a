import json

import numpy as np
import pytest

from gisanode import model
from gisanode.errors import MeasureError
from test_extract import base_parameters


def ideal(**changes):
    """A shaper with an ideal op-amp and follower, a perfect pole-zero match and a fast CSA."""
    values = dict(opamp_gain=1e9, gbw=1e15, rise=1e-12, follower_pole=1e-15, charge_width=1e-12)
    values.update(changes)
    return base_parameters(**values)


def test_bridged_t_with_an_ideal_opamp_is_the_textbook_transfer():
    p = ideal()
    s = 2j * np.pi * np.logspace(3, 9, 61)
    expected = -2 * p.rt * (1 + s * p.q * p.tau0) / (1 + s * p.tau0 / p.q + (s * p.tau0) ** 2)
    assert np.max(np.abs(model.bridged_t(s, p) / expected - 1)) < 1e-4


@pytest.mark.parametrize("k_m", [20.0, 18.0])
def test_pulse_area_is_the_dc_transfer(k_m):
    p = ideal(pz_conductance=k_m)
    t, v = model.pulse(p, 1e-15)
    area = np.trapezoid(v, t)
    assert area == pytest.approx(-k_m * 2 * p.rt * p.follower_gain * 1e-15, rel=1e-3, abs=0)


def test_matched_pole_zero_leaves_no_tail():
    t, v = model.pulse(ideal(), 1e-15)
    peak, _ = model.peak(ideal(), 1e-15)
    late = np.abs(v[(t > 2e-6) & (t < 10e-6)])
    assert late.max() < 1e-4 * abs(peak)


def test_peak_scales_with_charge_and_against_c2():
    p = ideal()
    one, time = model.peak(p, 1e-15)
    two, _ = model.peak(p, 2e-15)
    assert one < 0
    assert two == pytest.approx(2 * one, rel=1e-9, abs=0)
    # C2 halved by doubling RT at fixed tau0 / Q: the peak per charge doubles, and tau0 stays
    doubled, later = model.peak(p.replace(rt=2 * p.rt), 1e-15)
    assert doubled == pytest.approx(2 * one, rel=1e-6, abs=0)
    assert later == pytest.approx(time, rel=1e-6, abs=0)


def test_peaking_time_scales_with_the_shaper():
    p = ideal()
    _, time = model.peak(p, 1e-15)
    _, slower = model.peak(p.with_peaking_scaled(2), 1e-15)
    assert slower == pytest.approx(2 * time, rel=0.01, abs=0)


def test_enc_of_white_parallel_noise_matches_the_pulse_energy():
    """Parseval: the one-sided output noise is S / 2 times the integral of the impulse response squared."""
    p = ideal(series_white=0, flicker_1mhz=0, leakage=1e-9, pedestal=0, pz_conductance=20.0,
              shaper_density=[0.0, 0.0], tau=1e3)
    t, h = model.pulse(p, 1.0)
    density = sum(model.noise_sources(np.array([1e6]), p)[name][0] for name in ("leakage", "M2", "M3"))
    expected = np.sqrt(density / 2 * np.trapezoid(h ** 2, t)) / abs(model.peak(p, model.ELECTRON)[0])
    frequency = np.logspace(0, 11, 4001)
    assert model.enc(p, frequency) == pytest.approx(expected, rel=0.01, abs=0)


def test_enc_parts_add_in_quadrature():
    total, parts = model.enc(base_parameters(), sources=True)
    assert total == pytest.approx(np.sqrt(sum(v ** 2 for v in parts.values())), rel=1e-12, abs=0)
    assert parts["series flicker"] > 0 and parts["leakage"] > 0


def test_series_noise_grows_with_the_input_capacitance():
    p = base_parameters(leakage=0, pedestal=0, shaper_density=[0.0, 0.0])
    small = model.enc(p.replace(c_total=1e-12), sources=True)[1]["series white"]
    large = model.enc(p.replace(c_total=2e-12), sources=True)[1]["series white"]
    assert large == pytest.approx(2 * small, rel=1e-9, abs=0)


def test_line_width_at_the_fano_limit_and_with_noise():
    fano = 2.3548 * model.PAIR_ENERGY_EV * np.sqrt(model.FANO * 5900 / model.PAIR_ENERGY_EV)
    assert model.line_width_ev(0) == pytest.approx(fano, rel=1e-12, abs=0)
    assert 115 < fano < 125
    assert model.line_width_ev(100) == pytest.approx(2.3548 * 3.65 * np.sqrt(100 ** 2 + fano ** 2 / (2.3548 * 3.65) ** 2), abs=0)


def test_parameters_round_trip(tmp_path):
    p = base_parameters()
    p.save(tmp_path / "model.json")
    assert model.Parameters.load(tmp_path / "model.json") == p


def test_parameters_refuse_a_garbled_file(tmp_path):
    (tmp_path / "model.json").write_text('{"cf": 5e-14, "tau"')
    with pytest.raises(MeasureError):
        model.Parameters.load(tmp_path / "model.json")


def test_parameters_refuse_a_missing_value(tmp_path):
    values = json.loads(json.dumps(base_parameters().__dict__))
    del values["tau"]
    (tmp_path / "model.json").write_text(json.dumps(values))
    with pytest.raises(MeasureError):
        model.Parameters.load(tmp_path / "model.json")


def test_parameters_refuse_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        model.Parameters.load(tmp_path / "absent.json")
