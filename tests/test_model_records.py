import math

import numpy as np
import pytest

from metsdd.measure import ELECTRON, MeasureError
from metsdd.records import baseline_shift, enc_at_peak

T = np.arange(0, 20e-6, 5e-9)


def cr_rc(t, t_edge, depth, tau=1e-6):
    """A negative-going CR-RC pulse that peaks `depth` below zero, tau after t_edge."""
    x = np.clip(t - t_edge, 0, None) / tau
    return -depth * x * np.exp(1 - x)


def test_enc_of_a_white_density():
    f = np.logspace(1, 8, 200)
    density = np.full(f.shape, 1e-7)
    shaped = 1.2 + cr_rc(T, 4e-6, 46e-3)
    enc, t_peak = enc_at_peak(f, density, T, shaped, 4e-6, 1e-15)
    rms = 1e-7 * math.sqrt(1e8 - 10)
    assert enc == pytest.approx(rms / (46e-3 / 1e-15 * ELECTRON), rel=1e-3)
    assert t_peak == pytest.approx(1e-6, rel=1e-2)


def test_enc_doubles_with_half_the_peak():
    f = np.logspace(1, 8, 200)
    density = np.full(f.shape, 1e-7)
    full, _ = enc_at_peak(f, density, T, cr_rc(T, 4e-6, 46e-3), 4e-6, 1e-15)
    half, _ = enc_at_peak(f, density, T, cr_rc(T, 4e-6, 23e-3), 4e-6, 1e-15)
    assert half == pytest.approx(2 * full, rel=1e-6)


def test_enc_needs_a_negative_pulse_and_a_charge():
    f = np.logspace(1, 8, 200)
    density = np.full(f.shape, 1e-7)
    with pytest.raises(MeasureError):
        enc_at_peak(f, density, T, -cr_rc(T, 4e-6, 46e-3), 4e-6, 1e-15)
    with pytest.raises(MeasureError):
        enc_at_peak(f, density, T, cr_rc(T, 4e-6, 46e-3), 4e-6, 0.0)


def pulse_train(t, times, depth, shift, quiet):
    v = np.full(t.shape, quiet + shift)
    for start in times:
        v += cr_rc(t, start, depth, tau=0.2e-6)
    return v


def test_baseline_shift_of_a_known_train():
    t = np.arange(0, 100e-6, 5e-9)
    times = 2e-6 + 10e-6 * np.arange(9)
    v = pulse_train(t, times, 40e-3, 3e-3, 1.2)
    shift, peak = baseline_shift(t, v, times, 1.2)
    assert shift == pytest.approx(3e-3, abs=1e-5)
    assert peak == pytest.approx(40e-3, rel=1e-3)


def test_baseline_shift_sign_follows_the_level():
    t = np.arange(0, 100e-6, 5e-9)
    times = 2e-6 + 10e-6 * np.arange(9)
    below = pulse_train(t, times, 40e-3, -3e-3, 1.2)
    assert baseline_shift(t, below, times, 1.2)[0] == pytest.approx(-3e-3, abs=1e-5)


def test_baseline_shift_rejects_short_or_outside_records():
    t = np.arange(0, 100e-6, 5e-9)
    times = 2e-6 + 10e-6 * np.arange(9)
    v = pulse_train(t, times, 40e-3, 0.0, 1.2)
    with pytest.raises(MeasureError):
        baseline_shift(t, v, times[:3], 1.2)
    with pytest.raises(MeasureError):
        baseline_shift(t, v, times + 50e-6, 1.2)
    with pytest.raises(MeasureError):
        baseline_shift(t[:5], v[:5], times, 1.2)


def test_baseline_shift_takes_repeated_times_but_not_a_falling_scale():
    t = np.arange(0, 100e-6, 5e-9)
    times = 2e-6 + 10e-6 * np.arange(9)
    v = pulse_train(t, times, 40e-3, 3e-3, 1.2)
    repeated_t = np.insert(t, 5000, t[5000])
    repeated_v = np.insert(v, 5000, v[5000] + 1.0)
    assert baseline_shift(repeated_t, repeated_v, times, 1.2)[0] == pytest.approx(3e-3, abs=1e-5)
    with pytest.raises(MeasureError):
        baseline_shift(t[::-1], v, times, 1.2)
