"""Channel measurements: charge, pulse peaks, ENC, decay, I0, INL, loop gain and wake-up time."""

import math

import numpy as np
from scipy.optimize import brentq

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23


class MeasureError(ValueError):
    """A waveform does not hold what the measurement looks for."""


def _check_xy(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise MeasureError(f"{what}: need two equal 1-D arrays of at least 3 points")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: the scale must rise strictly")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: a value is not finite")
    return x, y


def delivered_charge(t, current, t_start=None, t_stop=None):
    """Charge carried by a current waveform between two times (trapezoidal rule)."""
    t, current = _check_xy(t, current, "delivered_charge")
    window = np.ones_like(t, dtype=bool)
    if t_start is not None:
        window &= t >= t_start
    if t_stop is not None:
        window &= t <= t_stop
    if window.sum() < 2:
        raise MeasureError("delivered_charge: fewer than two samples in the window")
    return float(np.trapezoid(current[window], t[window]))


def pulse_peak(t, v, t_edge, polarity=-1, baseline_span=0.5e-6, baseline_drift=50e-6):
    """Peak of a pulse that starts at t_edge, against the mean level just before it.

    polarity -1 looks for a minimum (the shaper's negative-going pulse), +1 for a maximum. Returns the
    amplitude (always positive for a pulse of the given polarity) and the time of the peak after t_edge,
    both refined by a parabola through the three samples around the extreme. A baseline that moves by
    more than baseline_drift before the edge means the circuit was not settled, and fails.
    """
    t, v = _check_xy(t, v, "pulse_peak")
    before = (t >= t_edge - baseline_span) & (t < t_edge)
    if before.sum() < 2:
        raise MeasureError("pulse_peak: no baseline samples before the edge")
    drift = float(np.ptp(v[before]))
    if drift > baseline_drift:
        raise MeasureError(f"pulse_peak: the baseline moves {drift * 1e3:.3g} mV before the edge")
    baseline = float(np.mean(v[before]))
    after = np.nonzero(t > t_edge)[0]
    if after.size < 3:
        raise MeasureError("pulse_peak: no samples after the edge")
    excursion = polarity * (v[after] - baseline)
    k = after[int(np.argmax(excursion))]
    if k == after[0] or k == t.size - 1:
        raise MeasureError("pulse_peak: the extreme lies at the edge of the record")
    t0, t1, t2 = t[k - 1], t[k], t[k + 1]
    y0, y1, y2 = (polarity * (v[j] - baseline) for j in (k - 1, k, k + 1))
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator
    b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denominator
    if a < 0:
        t_peak = -b / (2 * a)
        t_peak = min(max(t_peak, t0), t2)
        c = y1 - a * t1 * t1 - b * t1
        amplitude = a * t_peak * t_peak + b * t_peak + c
    else:
        t_peak, amplitude = t1, y1
    if amplitude <= 0:
        raise MeasureError("pulse_peak: no pulse of the expected polarity")
    return float(amplitude), float(t_peak - t_edge), baseline


def _crossings(t, v, level, rising):
    above = v > level
    hits = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return t[hits] + (level - v[hits]) * (t[hits + 1] - t[hits]) / (v[hits + 1] - v[hits])


def edge_times(t, v, level, rising=True):
    """Every time a waveform crosses a level in one direction, linearly interpolated."""
    t, v = _check_xy(t, v, "edge_times")
    return _crossings(t, v, level, rising)


def edge_time(t, v, level, rising=True, after=None):
    """First time a waveform crosses a level, linearly interpolated."""
    t, v = _check_xy(t, v, "edge_time")
    start = 0 if after is None else int(np.searchsorted(t, after))
    hits = _crossings(t[start:], v[start:], level, rising)
    if hits.size == 0:
        raise MeasureError(f"edge_time: no {'rising' if rising else 'falling'} crossing of {level}")
    return float(hits[0])


def rms_from_density(f, density):
    """rms of a noise density (V/sqrt(Hz)) over its frequency grid, integrated in ln f."""
    f, density = _check_xy(f, density, "rms_from_density")
    if np.any(f <= 0) or np.any(density < 0):
        raise MeasureError("rms_from_density: frequencies must be positive and densities not negative")
    return float(math.sqrt(np.trapezoid(density**2 * f, np.log(f))))


def enc_electrons(f, density, peak_per_electron):
    """ENC: output rms noise over the shaper peak for one electron."""
    if not peak_per_electron > 0:
        raise MeasureError("enc_electrons: the peak for one electron must be positive")
    return rms_from_density(f, density) / peak_per_electron


def fit_decay(t, v, baseline, step, t_after, high=0.2, low=0.02):
    """Time constant of the small-signal part of a tail.

    Only samples after t_after whose excess over the baseline lies between low and high times the step
    are fitted, with a straight line through ln(excess). Returns (tau, samples used).
    """
    t, v = _check_xy(t, v, "fit_decay")
    if step == 0:
        raise MeasureError("fit_decay: zero step")
    excess = (v - baseline) / step
    use = (t > t_after) & (excess < high) & (excess > low)
    peak_index = int(np.argmax(np.where(t > t_after, excess, -np.inf)))
    use &= np.arange(t.size) > peak_index
    if use.sum() < 5:
        raise MeasureError("fit_decay: fewer than 5 samples in the small-signal part of the tail")
    slope, _ = np.polyfit(t[use], np.log(excess[use]), 1)
    if slope >= 0:
        raise MeasureError("fit_decay: the tail does not decay")
    return float(-1.0 / slope), int(use.sum())


def i0_from_levels(leakages, levels):
    """I0 and N*Ut from the DC level of pre_out at three leakages.

    In weak inversion level = V0 + N*Ut*ln(1 + I_L/I0). Differences of the three levels remove V0
    (and with it the replica offset), and their ratio removes N*Ut. Returns (I0, N*Ut).
    """
    if len(leakages) != 3 or len(levels) != 3:
        raise MeasureError("i0_from_levels: need three leakages and three levels")
    i1, i2, i3 = (float(value) for value in leakages)
    v1, v2, v3 = (float(value) for value in levels)
    if not (0 < i1 < i2 < i3) or not (v1 < v2 < v3):
        raise MeasureError("i0_from_levels: leakages and levels must both rise")
    ratio = (v3 - v2) / (v2 - v1)

    def model_ratio(log_i0):
        i0 = math.exp(log_i0)
        a, b, c = (math.log1p(current / i0) for current in (i1, i2, i3))
        return (c - b) / (b - a)

    low, high = math.log(i1 * 1e-6), math.log(i3 * 1e6)
    if (model_ratio(low) - ratio) * (model_ratio(high) - ratio) > 0:
        raise MeasureError(f"i0_from_levels: no I0 fits a level ratio of {ratio:.4g}")
    i0 = math.exp(brentq(lambda x: model_ratio(x) - ratio, low, high, xtol=1e-12))
    n_ut = (v3 - v1) / (math.log1p(i3 / i0) - math.log1p(i1 / i0))
    return i0, n_ut


def inl_percent(charge, peaks, gain_range=None):
    """Largest deviation from the least-squares straight line, in % of the largest peak.

    The peaks must rise with the charge, and with gain_range (low, high) the fitted slope must lie
    inside it, so that a run whose channel never responded cannot read as linear.
    """
    charge = np.asarray(charge, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charge.shape != peaks.shape or charge.size < 3:
        raise MeasureError("inl_percent: need at least three charge and peak pairs")
    if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(peaks))):
        raise MeasureError("inl_percent: a value is not finite")
    order = np.argsort(charge)
    if np.any(np.diff(charge[order]) <= 0) or np.any(np.diff(peaks[order]) <= 0):
        raise MeasureError("inl_percent: the peaks do not rise with the charge")
    slope, offset = np.polyfit(charge, peaks, 1)
    if gain_range is not None and not gain_range[0] <= slope <= gain_range[1]:
        raise MeasureError(f"inl_percent: slope {slope:.4g} lies outside {gain_range[0]:g} to {gain_range[1]:g}")
    residual = peaks - (slope * charge + offset)
    return float(100 * np.max(np.abs(residual)) / np.max(np.abs(peaks)))


def step_overshoot(t, v, t_step, final_span=5e-6, band=0.02):
    """Overshoot (in % of the step) and settling time of a step response that starts at t_step.

    The initial level is the mean before t_step, the final one the mean of the last final_span. The
    settling time is when the response last lies outside band times the step from the final level.
    """
    t, v = _check_xy(t, v, "step_overshoot")
    before = t < t_step
    final = t >= t[-1] - final_span
    if before.sum() < 2 or final.sum() < 2 or t[-1] - final_span <= t_step:
        raise MeasureError("step_overshoot: the record must hold samples before the step and a final span after it")
    start, end = float(np.mean(v[before])), float(np.mean(v[final]))
    step = end - start
    if step == 0:
        raise MeasureError("step_overshoot: the response does not move")
    after = t >= t_step
    excess = (v[after] - end) / step
    overshoot = max(0.0, float(np.max(excess))) * 100
    outside = np.nonzero(np.abs(excess) > band)[0]
    if outside.size and outside[-1] == excess.size - 1:
        raise MeasureError("step_overshoot: the response has not settled by the end of the record")
    t_after = t[after]
    t_settle = 0.0 if outside.size == 0 else float(t_after[outside[-1] + 1] - t_step)
    return overshoot, t_settle, step


def operating_point_fallback(log_text):
    """The line of an ngspice log that shows a failed operating point, or None.

    When every operating-point method fails, ngspice falls back to a transient operating point and
    reports success from what may be an unsettled state.
    """
    for line in log_text.splitlines():
        if "Transient op started" in line:
            return line.strip()
    return None


def tian_loop_gain(a, b, c, d):
    """Loop gain from Tian's two injections at a series probe (0 V source from x to y).

    a, b: the probe's current and V(x) with the probe's voltage injection; c, d: the same with a unit
    current injected into x. Positive real at low frequency for negative feedback.
    """
    a, b, c, d = (np.asarray(z, dtype=complex) for z in (a, b, c, d))
    return -1.0 / (1.0 - 1.0 / (2.0 * (a * d - b * c) + b + c))


def phase_margin(f, loop_gain):
    """Phase margin (deg) and unity-gain frequency of a loop gain that falls through 1 once or more.

    The phase is unwrapped from the lowest frequency; the first crossing of |T| = 1 from above counts.
    """
    f = np.asarray(f, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if f.shape != loop_gain.shape or f.size < 3:
        raise MeasureError("phase_margin: need equal arrays of at least 3 points")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("phase_margin: the loop gain is below 1 at the lowest frequency")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if crossings.size == 0:
        raise MeasureError("phase_margin: the loop gain never falls through 1")
    k = int(crossings[0])
    phase = np.unwrap(np.angle(loop_gain))
    x0, x1 = math.log(f[k]), math.log(f[k + 1])
    y0, y1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    share = y0 / (y0 - y1)
    f_unity = math.exp(x0 + share * (x1 - x0))
    phase_unity = phase[k] + share * (phase[k + 1] - phase[k])
    return float(180.0 + math.degrees(phase_unity)), float(f_unity)


def wake_time(t, v, settled, t_start, t_ready, tolerance=5e-3, tail=10e-6, tail_tolerance=0.5e-3):
    """Wake-up time and the largest error at or after ready.

    The figure is the later of ready and the last time the output lies outside the tolerance of its
    settled value, counted from t_start. The settled value comes from a separate operating point, and
    the record must show it: the last `tail` seconds must lie within tail_tolerance of it.
    """
    t, v = _check_xy(t, v, "wake_time")
    if t[-1] - t[0] < tail:
        raise MeasureError("wake_time: the record is shorter than its settled tail")
    if t_ready < t_start or t_ready > t[-1]:
        raise MeasureError("wake_time: ready lies outside the record")
    error = np.abs(v - settled)
    tail_error = float(np.max(error[t >= t[-1] - tail]))
    if tail_error > tail_tolerance:
        raise MeasureError(
            f"wake_time: the last {tail * 1e6:g} us lie {tail_error * 1e3:.2f} mV from the settled value"
        )
    outside = np.nonzero((error > tolerance) & (t >= t_start))[0]
    t_settle = t_start if outside.size == 0 else float(t[min(outside[-1] + 1, t.size - 1)])
    after_ready = float(np.max(error[t >= t_ready]))
    return max(t_settle, t_ready) - t_start, after_ready
