"""Pulse and noise model of the channel: charge amplifier, pole-zero network, bridged-T shaper, real pole, follower."""
import dataclasses
import json

import numpy as np

from gisanode.errors import MeasureError
from gisanode.waveform import find_peak

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23

# silicon: energy per electron-hole pair and Fano factor
PAIR_ENERGY_EV = 3.65
FANO = 0.118

# time grid of the pulse, long against the 1 us decay so that the wrapped tail is negligible
STEP = 0.1e-9
POINTS = 1 << 18
LEAD = 100e-9


@dataclasses.dataclass
class Parameters:
    """Every value comes from a block simulation at one corner (gisanode.model_bench)."""

    # charge amplifier: effective feedback capacitance, decay constant, closed-loop rise
    cf: float
    tau: float
    rise: float
    # pole-zero network: C1 over Cf and M3's conductance over M2's
    pz_capacitance: float
    pz_conductance: float
    # bridged-T: DC transimpedance 2 RT, tau0, Q; op-amp DC gain and GBW; capacitance on the summing node
    rt: float
    tau0: float
    q: float
    opamp_gain: float
    gbw: float
    c_sum: float
    # real pole Ro Co and the follower
    ro_co: float
    follower_gain: float
    follower_pole: float
    # noise at the input: total input capacitance, series white and flicker (at 1 MHz) densities in V^2/Hz
    c_total: float
    series_white: float
    flicker_1mhz: float
    flicker_slope: float
    # parallel noise: leakage, M2's pedestal, temperature
    leakage: float
    pedestal: float
    temperature: float
    # output noise of the shaper and follower alone, V^2/Hz against frequency
    shaper_frequency: list
    shaper_density: list
    charge_width: float = 5e-9

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(dataclasses.asdict(self), handle, indent=1)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                values = json.load(handle)
            return cls(**values)
        except (OSError, ValueError, TypeError) as error:
            raise MeasureError(f"cannot read model parameters from {path}: {error}") from None

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def with_peaking_scaled(self, factor):
        """Shaper time constants times factor, by RT and Ro with the capacitors kept."""
        return self.replace(rt=self.rt * factor, tau0=self.tau0 * factor, ro_co=self.ro_co * factor)


# transfer functions of s = j 2 pi f

def charge_amplifier(s, p):
    """Current into the summing node per input current: the CSA's pole and rise against the pole-zero zero."""
    return (p.pz_capacitance * s * p.tau + p.pz_conductance) / ((1 + s * p.tau) * (1 + s * p.rise))


def opamp(s, p):
    """One-pole op-amp with the measured DC gain and gain-bandwidth product."""
    return p.opamp_gain / (1 + s * p.opamp_gain / (2 * np.pi * p.gbw))


def bridged_t(s, p):
    """Op-amp output per summing-node current with the bridged-T feedback (RT, C2, RT, C3 to ground).

    Node equations with V_sum = -V_amp / A and V_mid = (V_amp + V_sum) / (2 + s RT C3); for A -> infinity
    this is -2 RT (1 + s Q tau0) / (1 + s tau0 / Q + s^2 tau0^2).
    """
    g = 1 / p.rt
    c2 = p.tau0 / (2 * p.q * p.rt)
    c3 = p.tau0 ** 2 / (p.rt ** 2 * c2)
    a = opamp(s, p)
    admittance = g * (1 - 1 / a) / (2 + s * p.rt * c3) + g / a + s * c2 * (1 + 1 / a) + s * p.c_sum / a
    return -1 / admittance


def output_stage(s, p):
    """Ro Co and the follower's gain and pole."""
    return p.follower_gain / ((1 + s * p.ro_co) * (1 + s * p.follower_pole))


def transfer(frequency, p):
    """Output voltage per input current, V/A."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return charge_amplifier(s, p) * bridged_t(s, p) * output_stage(s, p)


def charge_spectrum(s, charge, width):
    """Fourier transform of a charge delivered as a constant current over width."""
    x = s * width
    small = np.abs(x) < 1e-9
    safe = np.where(small, 1.0, x)
    return charge * np.where(small, 1 - x / 2, -np.expm1(-safe) / safe)


def pulse(p, charge, stage=None):
    """Output (or `stage` output) against time after a charge arriving at t = 0; returns (t, v)."""
    frequency = np.fft.rfftfreq(POINTS, STEP)
    s = 2j * np.pi * frequency
    response = (stage or transfer)(frequency, p) * charge_spectrum(s, charge, p.charge_width) * np.exp(-s * LEAD)
    v = np.fft.irfft(response, n=POINTS) / STEP
    t = np.arange(POINTS) * STEP - LEAD
    return t, v


def peak(p, charge):
    """Signed peak (V) and the time from the charge's start to it (s), refined by a parabola."""
    t, v = pulse(p, charge)
    top = find_peak(t, v, 0.0, t[0], t[-1], "model pulse")
    return top.polarity * top.amplitude, top.time


# noise densities at the input, A^2/Hz

def thermal_voltage(p):
    return BOLTZMANN * p.temperature / ELECTRON


def feedback_conductance(p):
    return p.cf / p.tau


def noise_sources(frequency, p):
    """Each source as an input current density (A^2/Hz).

    M2 carries the leakage and the pedestal; in weak inversion its forward and reverse currents give
    2 q (I_M2 + 2 UT G2) = 2 q I_M2 + 4 k T G2. The pedestal's sink adds its own shot noise, and M3's shot
    noise reaches the summing node and counts at the input divided by the pole-zero ratio squared.
    """
    f = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * f
    g2 = feedback_conductance(p)
    m2_current = p.leakage + p.pedestal
    m3_current = p.pz_conductance * thermal_voltage(p) * g2
    flat = np.ones_like(f)
    series_flicker = p.flicker_1mhz * (1e6 / f) ** p.flicker_slope
    h = transfer(f, p)
    shaper = np.interp(np.log(f), np.log(p.shaper_frequency), p.shaper_density) / np.abs(h) ** 2
    return {
        "series white": (omega * p.c_total) ** 2 * p.series_white,
        "series flicker": (omega * p.c_total) ** 2 * series_flicker,
        "leakage": 2 * ELECTRON * p.leakage * flat,
        "M2": (2 * ELECTRON * m2_current + 4 * BOLTZMANN * p.temperature * g2) * flat,
        "pedestal sink": 2 * ELECTRON * p.pedestal * flat,
        "M3": 2 * ELECTRON * m3_current / p.pz_capacitance ** 2 * flat,
        "shaper and follower": shaper,
    }


def enc(p, frequency=None, sources=False):
    """Equivalent noise charge in electrons: output noise over the output per electron, per source if asked."""
    f = np.logspace(3, 9, 1201) if frequency is None else np.asarray(frequency, dtype=float)
    h2 = np.abs(transfer(f, p)) ** 2
    volts_per_electron = abs(peak(p, ELECTRON)[0])
    parts = {name: float(np.sqrt(np.trapezoid(h2 * density, f))) / volts_per_electron
             for name, density in noise_sources(f, p).items()}
    total = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    return (total, parts) if sources else total


def line_width_ev(enc_e, energy_ev=5900.0):
    """FWHM of a line in eV from the electronic noise and the Fano limit."""
    fano_e2 = FANO * energy_ev / PAIR_ENERGY_EV
    return 2.3548 * PAIR_ENERGY_EV * float(np.sqrt(enc_e ** 2 + fano_e2))
