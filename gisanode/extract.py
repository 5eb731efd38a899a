"""Model parameters from block simulations: time constants, Q, transfer poles and noise densities."""
import numpy as np
from scipy.optimize import least_squares

from gisanode import model
from gisanode.errors import MeasureError
from gisanode.waveform import falling_crossing, find_peak, mean, window

# a fit whose rms residual exceeds this share of the excursion is refused
MAX_RESIDUAL = 0.03
# a noise fit whose rms residual of log power exceeds this is refused
MAX_LOG_RESIDUAL = 0.15


def _check_record(t, y, what):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 10:
        raise MeasureError(f"{what}: the record needs at least 10 samples of time and value alike")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: the record holds non-finite values")
    if not np.all(np.diff(t) > 0):
        raise MeasureError(f"{what}: time does not increase")
    return t, y


def _excursion(t, y, start, idle, what):
    baseline = mean(t, y, start - idle, start, f"{what} idle")
    return y - baseline


def boxed_exponential(t, constant, width):
    """exp(-t / constant) averaged over a charge spread evenly across width, zero before t = 0."""
    t = np.asarray(t, dtype=float)
    inside = np.clip(t, 0, width)
    rising = constant * -np.expm1(-inside / constant) / width
    after = constant * np.expm1(width / constant) * np.exp(-np.maximum(t, width) / constant) / width
    return np.where(t < 0, 0.0, np.where(t < width, rising, after))


def charge_amplifier_step(t, amplitude, tau, rise, width):
    """Output of tau / ((1 + s tau)(1 + s rise)) times amplitude for a charge spread over width."""
    return amplitude * tau / (tau - rise) * (boxed_exponential(t, tau, width) - boxed_exponential(t, rise, width))


def fit_charge_amplifier(t, v, start, charge, width=5e-9, idle=1e-6, span=3.0):
    """Cf, tau and rise of the CSA output after `charge` coulombs from `start`.

    Fits the boxed two-pole response from the start to `span` decay constants after it, with a slow
    drift c (1 - exp(-t / tau)) beside it: the gate filter of the feedback transistors integrates the
    excursion and moves the output's rest. The first guess of tau comes from the 60% and 22% crossings.
    Returns (cf, tau, rise, polarity).
    """
    what = "charge amplifier step"
    t, v = _check_record(t, v, what)
    if not charge > 0:
        raise MeasureError(f"{what}: the charge must be positive, got {charge}")
    excursion = _excursion(t, v, start, idle, what)
    peak = find_peak(t, excursion, 0.0, start, t[-1], what, floor=1e-6)
    share = peak.polarity * excursion / peak.amplitude
    t_high = falling_crossing(t, share, 0.6, peak.index, what)
    t_low = falling_crossing(t, share, 0.22, peak.index, what)
    guess_tau = (t_low - t_high) / np.log(0.6 / 0.22)
    end = start + span * guess_tau
    if end > t[-1]:
        raise MeasureError(f"{what}: the record ends {t[-1]:.6g} s, before {span} decay constants at {end:.6g} s")
    inside = window(t, start, end, what, min_samples=20)
    tt, yy = t[inside] - start, peak.polarity * excursion[inside]
    guess_rise = max((peak.time - start) / 5, width / 10)

    def residual(x):
        amplitude, tau, rise, drift = x
        slow = drift * -np.expm1(-tt / tau)
        return charge_amplifier_step(tt, amplitude, tau, rise, width) + slow - yy

    fit = least_squares(residual, [peak.amplitude, guess_tau, guess_rise, 0.0],
                        bounds=([0, guess_tau / 3, width / 100, -peak.amplitude],
                                [10 * peak.amplitude, 3 * guess_tau, guess_tau / 10, peak.amplitude]),
                        x_scale=[peak.amplitude, guess_tau, guess_rise, 0.01 * peak.amplitude])
    amplitude, tau, rise, _ = fit.x
    error = np.sqrt(np.mean(fit.fun ** 2)) / peak.amplitude
    if not fit.success or error > MAX_RESIDUAL:
        raise MeasureError(f"{what}: the two-pole fit leaves {100 * error:.2g}% rms of the peak")
    return charge / amplitude, tau, rise, peak.polarity


def pole_zero_ratios(t, current, start, charge, tau, rise, polarity, idle=1e-6, tail_from=0.3e-6, span=3.0):
    """C1/Cf and G3/G2 from the pole-zero network's current into a held summing node.

    The response is a fast part of area Q (k_c tau - k_m rise) / (tau - rise) and a tail
    Q (k_m - k_c) / (tau - rise) exp(-t / tau). The tail is fitted from tail_from to `span` decay constants,
    with the slow drift b (1 - exp(-t / tau)) that the gate filter adds, and the fast part's area is what
    remains before tail_from. `polarity` is the sign of the CSA step, so that a current in its direction
    counts positive.
    """
    what = "pole-zero current"
    t, current = _check_record(t, current, what)
    if not charge > 0 or not tau > 0 or polarity not in (1, -1):
        raise MeasureError(f"{what}: charge {charge}, tau {tau} and polarity {polarity} are not usable")
    if tail_from < 20 * rise:
        raise MeasureError(f"{what}: the tail window starts {tail_from:g} s after the charge, not 20 rises")
    signal = polarity * _excursion(t, current, start, idle, what)
    tail = window(t, start + tail_from, start + span * tau, f"{what} tail", min_samples=10)
    x = t[tail] - start
    shapes = np.column_stack([np.exp(-x / tau), -np.expm1(-x / tau)])
    (amplitude, drift), *_ = np.linalg.lstsq(shapes, signal[tail], rcond=None)
    fast = window(t, start, start + tail_from, what, min_samples=10)
    x = t[fast] - start
    rest = signal[fast] - amplitude * np.exp(-x / tau) - drift * -np.expm1(-x / tau)
    area = float(np.trapezoid(rest, t[fast]))
    difference = amplitude * (tau - rise) / charge
    k_c = area / charge + difference * rise / (tau - rise)
    k_m = k_c + difference
    if not (k_m > 0 and k_c > 0):
        raise MeasureError(f"{what}: ratios C1/Cf {k_c:.4g} and G3/G2 {k_m:.4g} are not both positive")
    return float(k_c), float(k_m)


def open_loop(frequency, v_sum, v_amp, level=10.0):
    """DC gain and GBW of an op-amp from its input and output in closed loop: A = -v_amp / v_sum.

    The GBW is the frequency at which |A| falls through `level`, times `level`, so the single-pole region
    is read clear of the feedthrough where |A| flattens near 1.
    """
    f = np.asarray(frequency, dtype=float)
    gain = -np.asarray(v_amp) / np.asarray(v_sum)
    if f.size < 3 or not np.all(np.isfinite(gain)):
        raise MeasureError("open-loop gain: too few or non-finite points")
    magnitude = np.abs(gain)
    if not magnitude[0] > level or abs(np.angle(gain[0], deg=True)) > 10:
        raise MeasureError(f"open-loop gain: |A| = {magnitude[0]:.3g} at {f[0]:.3g} Hz is not a gain above {level}"
                           " with the output in antiphase")
    below = np.nonzero(magnitude <= level)[0]
    if below.size == 0:
        raise MeasureError(f"open-loop gain: |A| stays above {level} up to {f[-1]:.3g} Hz")
    j = int(below[0])
    x = np.interp(np.log(level), np.log(magnitude[[j, j - 1]]), np.log(f[[j, j - 1]]))
    return float(np.real(gain[0])), float(level * np.exp(x))


def single_pole(frequency, ratio):
    """DC gain and time constant of a low-pass transfer, from its -3 dB frequency."""
    f = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio)
    if f.size < 3 or not np.all(np.isfinite(ratio)):
        raise MeasureError("low-pass transfer: too few or non-finite points")
    gain = float(np.real(ratio[0]))
    if not gain > 0 or abs(np.angle(ratio[0], deg=True)) > 5:
        raise MeasureError(f"low-pass transfer: {ratio[0]:.3g} at {f[0]:.3g} Hz is not a positive gain")
    magnitude = np.abs(ratio) / gain
    below = np.nonzero(magnitude <= 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"low-pass transfer: no -3 dB point between {f[0]:.3g} and {f[-1]:.3g} Hz")
    j = int(below[0])
    x = np.interp(np.log(1 / np.sqrt(2)), np.log(magnitude[[j, j - 1]]), np.log(f[[j, j - 1]]))
    return gain, float(1 / (2 * np.pi * np.exp(x)))


def fit_shaper(t, v, start, charge, parameters, idle=1e-6, span=1e-6):
    """RT, tau0 and Q of the bridged-T from the op-amp output after `charge` into the summing node.

    The op-amp's gain, GBW and the summing-node capacitance are taken from `parameters`; the fit runs the
    model's own bridged_t over `span` after the start.
    """
    what = "shaper impulse response"
    t, v = _check_record(t, v, what)
    if not charge > 0:
        raise MeasureError(f"{what}: the charge must be positive, got {charge}")
    excursion = _excursion(t, v, start, idle, what)
    peak = find_peak(t, excursion, 0.0, start, start + span, what, floor=1e-6)
    inside = window(t, start, start + span, what, min_samples=20)
    tt, yy = t[inside] - start, excursion[inside]
    area = float(np.trapezoid(yy, tt))
    if not area * peak.polarity > 0:
        raise MeasureError(f"{what}: the response's area and peak have opposite signs")
    polarity = -peak.polarity

    # the output steps by Q / C2 at once and its area is 2 RT Q; tau0 / Q = 2 RT C2
    rt = abs(area) / (2 * charge)
    guess = np.array([rt, 2 * 0.707 * rt * charge / peak.amplitude, 0.707])

    # fitted in units of the guess, so that every finite-difference step means the same
    def response(x):
        rt, tau0, q = x * guess
        trial = parameters.replace(rt=rt, tau0=tau0, q=q)
        grid, wave = model.pulse(trial, charge, stage=lambda f, p: model.bridged_t(2j * np.pi * f, p))
        return polarity * np.interp(tt, grid, wave)

    fit = least_squares(lambda x: response(x) - yy, np.ones(3), diff_step=1e-6,
                        bounds=([0.25, 0.25, 0.3 / 0.707], [4, 4, 2 / 0.707]))
    error = np.sqrt(np.mean(fit.fun ** 2)) / peak.amplitude
    if not fit.success or error > MAX_RESIDUAL:
        raise MeasureError(f"{what}: the bridged-T fit leaves {100 * error:.2g}% rms of the peak")
    return tuple(float(x) for x in fit.x * guess)


def input_noise(frequency, base, wide, added, band=(3e4, 1e8)):
    """Ct, series white, flicker at 1 MHz, flicker slope and parallel density from two input-noise spectra.

    `base` and `wide` are input-referred current densities (A/sqrt(Hz)) of the same amplifier with `added`
    farads more at the input in `wide`. Both are fitted at once with
    S = i_p^2 + (2 pi f (Ct + dC))^2 (e_w^2 + e_f^2 (1 MHz / f)^alpha) over `band`.
    """
    f = np.asarray(frequency, dtype=float)
    s1 = np.asarray(base, dtype=float) ** 2
    s2 = np.asarray(wide, dtype=float) ** 2
    if f.shape != s1.shape or f.shape != s2.shape or f.size < 10:
        raise MeasureError("input noise: the two spectra need the same frequencies, at least 10")
    if not (np.all(np.isfinite(s1)) and np.all(np.isfinite(s2)) and np.all(s1 > 0) and np.all(s2 > 0)):
        raise MeasureError("input noise: the spectra hold zero or non-finite densities")
    if not added > 0:
        raise MeasureError(f"input noise: the added capacitance must be positive, got {added}")
    use = (f >= band[0]) & (f <= band[1])
    if use.sum() < 10:
        raise MeasureError(f"input noise: fewer than 10 points between {band[0]:g} and {band[1]:g} Hz")
    f, s1, s2 = f[use], s1[use], s2[use]
    top = int(np.argmax(f))
    ratio = np.sqrt(s2[top] / s1[top])
    if not ratio > 1:
        raise MeasureError("input noise: the added capacitance does not raise the noise at the top of the band")
    guess_ct = added / (ratio - 1)
    omega = 2 * np.pi * f
    white = s1[top] / (omega[top] * guess_ct) ** 2
    middle = int(np.argmin(np.abs(f - 1e6)))
    flicker = max(s1[middle] / (omega[middle] * guess_ct) ** 2 - white, white)
    guess = np.log([s1[0], guess_ct, white, flicker])

    def spectra(x):
        parallel, ct, e_w, e_f = np.exp(x[:4])
        series = e_w + e_f * (1e6 / f) ** x[4]
        return parallel + (omega * ct) ** 2 * series, parallel + (omega * (ct + added)) ** 2 * series

    def residual(x):
        one, two = spectra(x)
        return np.concatenate([np.log(one / s1), np.log(two / s2)])

    fit = least_squares(residual, np.append(guess, 0.85),
                        bounds=(np.append(guess - 5, 0.2), np.append(guess + 5, 2.0)))
    error = float(np.sqrt(np.mean(fit.fun ** 2)))
    if not fit.success or error > MAX_LOG_RESIDUAL:
        raise MeasureError(f"input noise: the fit leaves an rms log-power residual of {error:.3g}")
    parallel, ct, e_w, e_f = np.exp(fit.x[:4])
    return {"c_total": float(ct), "series_white": float(e_w), "flicker_1mhz": float(e_f),
            "flicker_slope": float(fit.x[4]), "parallel": float(parallel)}


def pedestal(parallel, leakage, cf, tau, temperature):
    """M2's pedestal current from the parallel density: 4 q I_leak + 4 q I_ped + 4 k T Cf / tau.

    The leakage counts twice, as its own shot noise and through M2, and the pedestal twice, through M2
    and through its sink.
    """
    rest = parallel - 4 * model.ELECTRON * leakage - 4 * model.BOLTZMANN * temperature * cf / tau
    current = rest / (4 * model.ELECTRON)
    if not current > -0.1 * max(leakage, 1e-9):
        raise MeasureError(f"parallel noise {parallel:.3g} A^2/Hz is below the leakage and M2's thermal part")
    return max(current, 0.0)
