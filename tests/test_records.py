import os
import re
import sys
import tomllib

import numpy as np
import pytest

from gisanode import model
from gisanode.errors import MeasureError
from synthetic import table, train
from test_extract import base_parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
import records  # noqa: E402

GAIN = 0.1  # V/fC

SUMMARY = """\
noise tt cdet=2e-13 ileak=1e-09: enc_e=61.5, noise_rms_mv=0.9, peak_mv=15.6
noise tt cdet=2e-12 ileak=1e-09: ngspice: Error: vg and vgr differ by more than 0.1 mV; see x/run.log
noise tt cdet=8e-13 ileak=1e-09: enc_e=none, noise_rms_mv=1.1
model ss_cold: tau_us=1.08, model_enc_e=101.2
row enc, met: 61.5 e- (at most 150) at tt cdet=2e-13 ileak=1e-09
Not a sign-off. Extracted netlists; runs in build/rec/x/spec
"""


def run_of(text, benches):
    return records.Run(["signoff", "sim"], "build/rec/x", text, records.parse_summary(text, benches))


# signoff output

def test_summary_figures_and_failures():
    run = run_of(SUMMARY, ["noise", "model"])
    assert run.find("noise", "tt", cdet=0.2e-12, ileak=1e-9) == {"enc_e": 61.5, "noise_rms_mv": 0.9, "peak_mv": 15.6}
    assert run.find("model", "ss_cold") == {"tau_us": 1.08, "model_enc_e": 101.2}
    assert "vg and vgr differ" in run.find("noise", "tt", cdet=2e-12, ileak=1e-9)
    assert "enc_e has no value" in run.find("noise", "tt", cdet=0.8e-12, ileak=1e-9)


def test_summary_point_not_printed_is_a_failure():
    run = run_of(SUMMARY, ["noise"])
    assert isinstance(run.find("noise", "tt", cdet=0.2e-12, ileak=2e-9), str)
    assert isinstance(run.find("noise", "tt", cdet=0.2e-12), str)
    assert isinstance(run.find("noise", "ff_hot", cdet=0.2e-12, ileak=1e-9), str)
    assert run.find("model", "ss_cold").startswith("signoff printed no result")


def test_summary_signoff_error_names_the_cause():
    run = run_of("SIGNOFF ERROR: there is no bench nois\n", ["nois"])
    assert run.find("nois", "tt") == "SIGNOFF ERROR: there is no bench nois"


def test_summary_garbled_condition_fails():
    with pytest.raises(MeasureError):
        records.parse_summary("decay tt ileak=1n?: tau_us=1.0\n", ["decay"])


# transfer

def synthetic_transfer(amplitudes, polarity=-1):
    t, out = train(amplitudes, polarity=polarity, first=records.FIRST, spacing=records.SPACING)
    return table(t, **{"v(out)": out})


@pytest.mark.parametrize("polarity", [-1, 1])
def test_transfer_peaks_are_the_pulse_amplitudes(polarity):
    expected = [GAIN * q for q in records.CHARGES]
    amplitudes, sign = records.transfer_peaks(synthetic_transfer(expected, polarity), records.CHARGES,
                                              records.FIRST, records.SPACING, "v(out)")
    assert sign == polarity
    assert amplitudes == pytest.approx(1e3 * np.array(expected), rel=1e-3)


def test_transfer_peaks_of_mixed_sign_fail():
    t, out = train([GAIN * q for q in records.CHARGES], first=records.FIRST, spacing=records.SPACING)
    late = t > records.FIRST + 10 * records.SPACING - 1e-6
    out[late] = 1.0 - out[late]
    with pytest.raises(MeasureError, match="same sign"):
        records.transfer_peaks(table(t, **{"v(out)": out}), records.CHARGES, records.FIRST, records.SPACING, "v(out)")


def test_transfer_peaks_need_the_output_and_every_pulse():
    data = synthetic_transfer([GAIN * q for q in records.CHARGES])
    with pytest.raises(MeasureError):
        records.transfer_peaks(data, records.CHARGES, records.FIRST, records.SPACING, "v(xch.amp)")
    short = synthetic_transfer([GAIN * q for q in records.CHARGES[:10]])
    with pytest.raises(MeasureError):
        records.transfer_peaks(short, records.CHARGES, records.FIRST, records.SPACING, "v(out)")


def test_residuals_of_a_straight_line_are_zero():
    gain, offset, residual = records.residuals(records.CHARGES, [100.0 * q for q in records.CHARGES])
    assert gain == pytest.approx(100.0, rel=1e-9)
    assert offset == pytest.approx(0.0, abs=1e-9)
    assert residual.size == len(records.CHARGES) + 1
    assert np.max(np.abs(residual)) < 1e-9


@pytest.mark.parametrize("bend", [2.0, -2.0])
def test_residual_of_one_bent_point(bend):
    # a single bent point j moves by (1 - h_jj) of its bend, in % of the fitted full scale
    q = np.array([0.0] + records.CHARGES)
    amplitudes = 100.0 * q[1:]
    j = 10
    amplitudes[j - 1] += bend
    gain, offset, residual = records.residuals(records.CHARGES, amplitudes)
    centred = q - q.mean()
    hat = 1 / q.size + centred[j] ** 2 / np.sum(centred ** 2)
    full_scale = gain * q.max() + offset
    assert residual[j] == pytest.approx(100 * (1 - hat) * bend / full_scale, rel=1e-6)
    assert np.sign(residual[j]) == np.sign(bend)
    assert np.argmax(np.abs(residual)) == j


def test_residuals_refuse_bad_input():
    with pytest.raises(MeasureError):
        records.residuals(records.CHARGES, [100.0 * q for q in records.CHARGES[:-1]])
    with pytest.raises(MeasureError):
        records.residuals(records.CHARGES, [-100.0 * q for q in records.CHARGES])


def test_deck_and_post_use_the_script_train():
    with open(os.path.join(ROOT, "design", "transfer.sp")) as handle:
        deck = handle.read()
    pulses = re.findall(r"^\+ (\S+)u 0 \S+ \{(\S+)\*qscale\}", deck, re.MULTILINE)
    assert [float(q) for _, q in pulses] == pytest.approx(records.CHARGES)
    starts = [1e-6 * float(start) for start, _ in pulses]
    assert starts == pytest.approx([records.FIRST + i * records.SPACING for i in range(len(records.CHARGES))])
    with open(os.path.join(ROOT, "design", "records.toml"), "rb") as handle:
        post = tomllib.load(handle)["bench"][0]["post"]
    assert re.search(r"--charges (\S+)", post).group(1) == ",".join(f"{q:g}" for q in records.CHARGES)
    assert float(re.search(r"--first (\S+)", post).group(1)) == records.FIRST
    assert float(re.search(r"--spacing (\S+)", post).group(1)) == records.SPACING


# detector capacitance

def test_detector_replaces_the_fixture_capacitance():
    p = base_parameters(c_total=1.6e-12)
    assert records.with_detector(p, 0.8e-12).c_total == pytest.approx(1.6e-12, rel=1e-12)
    assert records.with_detector(p, 2.0e-12).c_total == pytest.approx(2.8e-12, rel=1e-12)
    assert records.with_detector(p, 0.2e-12).c_total == pytest.approx(1.0e-12, rel=1e-12)


def test_series_enc_follows_the_total_capacitance():
    p = base_parameters(c_total=1.6e-12, leakage=0, pedestal=0, flicker_1mhz=0, tau=1e3,
                        shaper_density=[0.0, 0.0])
    low, nominal, high = records.enc_against_capacitance(p, [0.2e-12, 0.8e-12, 2.0e-12], 1.0)
    assert nominal == pytest.approx(model.enc(p), rel=1e-9)
    assert high / nominal == pytest.approx(2.8 / 1.6, rel=1e-3)
    assert low / nominal == pytest.approx(1.0 / 1.6, rel=1e-3)


def test_detector_capacitance_in_picofarads_fails():
    with pytest.raises(MeasureError):
        records.with_detector(base_parameters(), 2.0)


def test_shaper_scale_for_a_peaking_time():
    p = base_parameters(opamp_gain=1e9, gbw=1e15, rise=1e-12, follower_pole=1e-15, charge_width=1e-12)
    nominal = records.peaking_ns(p)
    factor, peaking = records.factor_for_peaking(p, 2 * nominal)
    assert factor == pytest.approx(2.0, rel=0.01)
    assert peaking == pytest.approx(2 * nominal, rel=1e-3)
    factor, peaking = records.factor_for_peaking(base_parameters(), 35.0)
    assert factor < 1
    assert peaking == pytest.approx(35.0, rel=1e-3)


def test_peaking_time_in_seconds_fails():
    with pytest.raises(MeasureError):
        records.factor_for_peaking(base_parameters(), 50e-9)


# recovery

RECOVERY = """\
overload tt qover=5.0: shift_10us_mv=0.4, gain_10us_mv_fc=95.1, restart=0
overload tt qover=50.0: ngspice: Error: vg and vgr differ by more than 0.1 mV at the operating point; see x/run.log
overload ss_cold qover=50.0: shift_10us_mv=4.6, gain_10us_mv_fc=79.8, restart=1
"""


def test_recovery_lines_record_a_failed_run_as_failed():
    run = run_of(RECOVERY, ["overload"])
    points = [(corner, {"qover": q}) for corner in ("tt", "ss_cold") for q in (5.0, 50.0)]
    lines, measured = records.recovery_lines(run, "overload", points, ["shift_10us_mv", "restart"])
    assert lines[0] == "overload tt qover=5 (transistors, gisanode.recovery): shift_10us_mv=0.4, restart=0"
    assert "the run failed" in lines[1] and "vg and vgr differ" in lines[1]
    assert "the run failed" in lines[2] and "no result" in lines[2]
    assert lines[3].endswith("shift_10us_mv=4.6, restart=1")
    assert sorted(measured) == [("ss_cold", 50.0), ("tt", 5.0)]
    assert records.cell(measured.get(("tt", 50.0)), "restart") == "failed"
    assert records.cell(measured[("tt", 5.0)], "clip_us") == "absent"


def bench(name):
    with open(os.path.join(ROOT, "design", "records.toml"), "rb") as handle:
        return next(entry for entry in tomllib.load(handle)["bench"] if entry["name"] == name)


def test_overload_deck_and_post_use_the_same_charges():
    with open(os.path.join(ROOT, "design", "overload.sp")) as handle:
        deck = handle.read()
    pulses = re.findall(r"^\+ (\S+)u 0 \S+ \{(\S+)\}", deck, re.MULTILINE)
    assert [q for _, q in pulses] == ["qscale", "qover*qscale", "qscale", "qscale", "qscale"]
    starts = [1e-6 * float(start) for start, _ in pulses]
    post = bench("overload")["post"]
    reference = float(re.search(r"--reference (\S+)", post).group(1))
    start = float(re.search(r"--start (\S+)", post).group(1))
    delays = [float(d) for d in re.search(r"--delays (\S+)", post).group(1).split(",")]
    assert starts == pytest.approx([reference, start] + [start + d for d in delays])
    assert [1e6 * d for d in delays] == pytest.approx(records.OVERLOAD_DELAYS_US)


def test_supply_step_deck_and_post_use_the_same_times():
    with open(os.path.join(ROOT, "design", "supply_step.sp")) as handle:
        deck = handle.read()
    starts = [1e-6 * float(start) for start in re.findall(r"^\+ (\S+)u 0 \S+ \{qscale\}", deck, re.MULTILINE)]
    step = 1e-6 * float(re.search(r"let supply_step\[2\] = (\S+)u", deck).group(1))
    post = bench("supply_step")["post"]
    reference = float(re.search(r"--reference (\S+)", post).group(1))
    start = float(re.search(r"--start (\S+)", post).group(1))
    delay = float(re.search(r"--delay (\S+)", post).group(1))
    assert step == pytest.approx(start)
    assert starts == pytest.approx([reference, start + delay])
