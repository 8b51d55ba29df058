"""Measurements for the model's long records: ENC against peaking time, baseline against count rate."""

import numpy as np

from metsdd.measure import MeasureError, _check_xy, enc_electrons, pulse_peak


def enc_at_peak(f, density, t, shaped, t_edge, charge):
    """ENC (e- rms) of one shaper output and its peaking time, from its noise density and a pulse.

    charge is the delivered charge in coulombs (positive for electrons); the pulse is negative-going.
    """
    if not charge > 0:
        raise MeasureError("enc_at_peak: the delivered charge must be positive")
    amplitude, t_peak, _ = pulse_peak(t, shaped, t_edge, polarity=-1)
    peak_per_electron = amplitude / charge * 1.602176634e-19
    return enc_electrons(f, density, peak_per_electron), t_peak


def baseline_shift(t, v, pulse_times, quiescent, guard=50e-9, last=5):
    """Shaper baseline just before each of the last pulses, and the peaks that follow them.

    Returns (shift, peak): shift is the mean level just before the last `last` pulses less the quiescent
    level, positive against the pulse's direction (the shaper's pulse goes down), and peak is the mean
    depth of those pulses below their own preceding level.
    """
    # wrdata prints times to ten digits, so steps near a pulse edge late in a long record can
    # repeat a time; the later sample of each repeated time is kept.
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or np.any(np.diff(t) < 0):
        raise MeasureError("baseline_shift: need two equal 1-D arrays with a scale that never falls")
    keep = np.append(np.diff(t) > 0, True)
    t, v = _check_xy(t[keep], v[keep], "baseline_shift")
    pulse_times = np.asarray(pulse_times, dtype=float)
    if pulse_times.size < last + 1:
        raise MeasureError(f"baseline_shift: need more than {last} pulses")
    if pulse_times[-1] >= t[-1] or pulse_times[0] - guard <= t[0]:
        raise MeasureError("baseline_shift: the pulses must lie inside the record")
    levels, peaks = [], []
    for start, stop in zip(pulse_times[-last - 1:-1], pulse_times[-last:]):
        before = float(np.interp(start - guard, t, v))
        window = (t > start) & (t < stop - guard)
        if window.sum() < 3:
            raise MeasureError("baseline_shift: fewer than 3 samples between two pulses")
        levels.append(before)
        peaks.append(before - float(np.min(v[window])))
    return float(np.mean(levels) - quiescent), float(np.mean(peaks))
