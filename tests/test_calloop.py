"""The closed loop's and the decision noise's measurements, on synthetic data with known answers."""

import math

import numpy as np
import pytest

from heiquad import bench_calnoise, cal
from heiquad.measure import MeasureError

T = 500e-9


# ---------------------------------------------------------------- CODES


def test_codes_at_known_answer_and_bit_order():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    msb = np.array([0.0, 0.0, 1.2, 1.2])
    lsb = np.array([1.2, 1.2, 0.0, 0.0])
    assert list(cal.codes_at(t, [msb, lsb], 1.2, [0.5, 2.5])) == [1, 2]
    assert list(cal.codes_at(t, [lsb, msb], 1.2, [0.5, 2.5])) == [2, 1]


def test_codes_at_refuses_a_level_between():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        cal.codes_at(t, [np.array([0.0, 1.2, 1.2])], 1.2, [0.5])
    with pytest.raises(MeasureError):
        cal.codes_at(t, [np.array([0.0, 1.2, 1.2])], 1.2, [3.0])
    with pytest.raises(MeasureError):
        cal.codes_at(t, [], 1.2, [1.0])
    with pytest.raises(MeasureError):
        cal.codes_at(t, [np.array([0.0, float("nan"), 1.2])], 1.2, [1.5])


def test_trials_runs_in_order():
    assert cal.trials([64, 64, 32, 32, 32, 48]) == [(64, 0, 2), (32, 2, 3), (48, 5, 1)]
    assert cal.trials([5]) == [(5, 0, 1)]
    with pytest.raises(MeasureError):
        cal.trials([])
    with pytest.raises(MeasureError):
        cal.trials(None)


# ---------------------------------------------------------------- TONE


def test_tone_known_amplitude_with_offset_and_other_tones():
    t = np.arange(0.0, 6e-6, 0.5e-9)
    v = 0.3 + 12e-6 * np.sin(2 * np.pi * t / T + 0.7) + 40e-6 * np.sin(2 * np.pi * 3e6 * t) + 1e-3 * t
    assert cal.tone(t, v, 1e-6, T, 8) == pytest.approx(12e-6, rel=0.02)
    assert cal.tone(t, 2 * v, 1e-6, T, 8) == pytest.approx(24e-6, rel=0.02)


def test_tone_garbled():
    t = np.arange(0.0, 2e-6, 1e-9)
    v = np.sin(2 * np.pi * t / T)
    with pytest.raises(MeasureError):
        cal.tone(t, v, 1e-6, T, 8)  # window past the record
    with pytest.raises(MeasureError):
        cal.tone(t, v, 0.0, T, 0)
    with pytest.raises(MeasureError):
        cal.tone(t, v, 0.0, T, 1.5)
    with pytest.raises(MeasureError):
        cal.tone(t[::-1], v, 0.0, T, 1)


# ---------------------------------------------------------------- DECISION NOISE


def test_sampled_sigma_white_noise_known_answer():
    f = np.linspace(0.0, 400e6, 400001)
    density = np.full_like(f, 10e-9)
    band = f[-1]
    expected = 10e-9 * math.sqrt(2 * band - 2 * math.sin(math.pi * band * T) / (math.pi * T))
    assert cal.sampled_sigma(f, density, T) == pytest.approx(expected, rel=1e-3)
    assert cal.sampled_sigma(f, 2 * density, T) == pytest.approx(2 * expected, rel=1e-3)


def test_sampled_sigma_removes_low_frequencies():
    # 1 mV/rtHz up to 1 kHz is 31.6 mV rms, of which the difference keeps pi f T / sqrt(3)
    f = np.linspace(0.0, 1e3, 1001)
    assert cal.sampled_sigma(f, np.full_like(f, 1e-3), T) == pytest.approx(
        31.62e-3 * math.pi * 1e3 * T / math.sqrt(3), rel=0.01)


def test_sampled_sigma_garbled():
    with pytest.raises(MeasureError):
        cal.sampled_sigma([1.0, 2.0], [1e-9], T)
    with pytest.raises(MeasureError):
        cal.sampled_sigma([2.0, 1.0], [1e-9, 1e-9], T)
    with pytest.raises(MeasureError):
        cal.sampled_sigma([1.0, 2.0], [1e-9, -1e-9], T)
    with pytest.raises(MeasureError):
        cal.sampled_sigma(None, [1e-9, 1e-9], T)


def test_ktc_sigma_known_answer():
    # 2 kT/C at 300 K on 32 fF is 0.508 mV, divided by a coupling share of 0.75
    assert cal.ktc_sigma(300.0, 32e-15, 0.75) == pytest.approx(0.508e-3 / 0.75, rel=2e-3)
    assert cal.ktc_sigma(300.0, 8e-15, 0.75) == pytest.approx(2 * 0.508e-3 / 0.75, rel=2e-3)
    with pytest.raises(MeasureError):
        cal.ktc_sigma(300.0, 0.0, 0.75)
    with pytest.raises(MeasureError):
        cal.ktc_sigma(-1.0, 32e-15, 0.75)


def test_wrong_majority_known_answers():
    # two decisions, one round: both wrong, or a tie that drops the bit
    assert cal.wrong_majority(0.5, 2, 1) == pytest.approx(0.25 + 0.5)
    assert cal.wrong_majority(0.0, 6, 4) == 0.0
    p = 0.1
    wrong = 15 * p ** 4 * (1 - p) ** 2 + 6 * p ** 5 * (1 - p) + p ** 6
    tie = 20 * (p * (1 - p)) ** 3
    assert cal.wrong_majority(p, 6, 2) == pytest.approx(wrong * (1 + tie) + tie ** 2)
    assert cal.wrong_majority(0.074, 6, 4) < cal.wrong_majority(0.074, 4, 4)


def test_wrong_majority_garbled():
    for bad in [(1.5, 6, 4), (0.1, 5, 4), (0.1, 6, 0), (0.1, 6.0, 4), (None, 6, 4)]:
        with pytest.raises(MeasureError):
            cal.wrong_majority(*bad)


# ---------------------------------------------------------------- CALNOISE BENCH


def test_rtl_parameter():
    text = "module m #(\n    parameter int DECISIONS = 6,      // note\n    parameter int ROUNDS = 4,\n) ();"
    assert bench_calnoise.rtl_parameter(text, "DECISIONS") == 6
    assert bench_calnoise.rtl_parameter(text, "ROUNDS") == 4
    with pytest.raises(Exception):
        bench_calnoise.rtl_parameter(text, "WAIT")
    with pytest.raises(Exception):
        bench_calnoise.rtl_parameter(text + text, "ROUNDS")


def test_read_op():
    log = "v(a) = 1.0e-01\nv(b) = -2.5e-01\n"
    assert bench_calnoise.read_op(log, ["v(a)", "v(b)"]) == {"v(a)": 0.1, "v(b)": -0.25}
    with pytest.raises(MeasureError):
        bench_calnoise.read_op(log, ["v(c)"])
    with pytest.raises(MeasureError):
        bench_calnoise.read_op(log + log, ["v(a)"])


def test_cap_scale():
    assert bench_calnoise.corner_cap_scale("ss_cold") == 1.1
    assert bench_calnoise.corner_cap_scale("ff_hot") == 0.9
    with pytest.raises(Exception):
        bench_calnoise.corner_cap_scale("nokit_corner")
