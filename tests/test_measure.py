import math

import numpy as np
import pytest

from metsdd.measure import (
    ELECTRON,
    MeasureError,
    delivered_charge,
    edge_time,
    edge_times,
    enc_electrons,
    fit_decay,
    i0_from_levels,
    inl_percent,
    operating_point_fallback,
    phase_margin,
    pulse_peak,
    rms_from_density,
    step_overshoot,
    tian_loop_gain,
    wake_time,
)
from metsdd.post import worst


# ENC of white noise through an ideal CR-RC

def cr_rc_gain(f, gain, tau):
    s = 2j * np.pi * f * tau
    return np.abs(gain * s / (1 + s) ** 2)


def test_enc_white_density_through_cr_rc():
    tau, gain, cf, white = 1e-6, 2.0, 15e-15, 10e-9
    f = np.logspace(1, 8, 20 * 7 + 1)
    density = white * cr_rc_gain(f, gain, tau)
    # a step of q/Cf peaks at gain/e after a time tau
    peak_per_electron = gain * ELECTRON / cf / math.e
    expected = white * cf * math.e / (ELECTRON * math.sqrt(8 * tau))
    assert enc_electrons(f, density, peak_per_electron) == pytest.approx(expected, rel=0.01)


def test_enc_catches_a_doubled_density():
    f = np.logspace(1, 8, 141)
    density = 10e-9 * cr_rc_gain(f, 2.0, 1e-6)
    single = enc_electrons(f, density, 1e-6)
    assert enc_electrons(f, 2 * density, 1e-6) == pytest.approx(2 * single, rel=1e-9)


def test_rms_rejects_bad_spectra():
    with pytest.raises(MeasureError):
        rms_from_density([1, 2, 3], [1, 2])
    with pytest.raises(MeasureError):
        rms_from_density([1, 3, 2], [1, 2, 3])
    with pytest.raises(MeasureError):
        enc_electrons([1, 2, 3], [1, 2, 3], 0)


# decay fit

def test_fit_decay_exponential():
    tau = 80e-6
    t = np.linspace(0, 800e-6, 8001)
    v = 2.4 + 0.0667 * np.exp(-t / tau)
    fitted, used = fit_decay(t, v, 2.4, 0.0667, t_after=0.0)
    assert fitted == pytest.approx(tau, rel=1e-6)
    assert used > 100


def test_fit_decay_large_signal_mf_tail():
    # Mf in weak inversion: d(delta)/dt = -(I_L + I0)/Cf * (exp(delta/(N*Ut)) - 1), solved exactly.
    # The fit over 2 % to 20 % of a 1 fC step reads 2.3 % short of the small-signal constant (N = 4, 27 C).
    n_ut, tau, step = 4 * 0.025852, 100e-6, 1e-15 / 15e-15
    t = np.linspace(0, 1e-3, 20001)
    start = 1 - math.exp(-step / n_ut)
    delta = -n_ut * np.log(1 - start * np.exp(-t / tau))
    fitted, _ = fit_decay(t, 1.0 + delta, 1.0, step, t_after=0.0)
    assert fitted / tau - 1 == pytest.approx(-0.023, abs=0.002)


def test_fit_decay_sign_and_shape():
    t = np.linspace(0, 1e-3, 1001)
    rising = 1.0 + 0.05 * (1 - np.exp(-t / 1e-4))
    with pytest.raises(MeasureError):
        fit_decay(t, rising, 1.0, 0.05, t_after=0.0)
    with pytest.raises(MeasureError):
        fit_decay(t, np.ones_like(t), 1.0, 0.05, t_after=0.0)


# delivered charge

def test_delivered_charge_into_known_capacitor():
    capacitance, swing, edge = 10e-15, -0.1, 20e-9
    t = np.linspace(0, 200e-9, 2001)
    slope = np.where((t > 50e-9) & (t < 50e-9 + edge), swing / edge, 0.0)
    current = capacitance * slope
    assert delivered_charge(t, current) == pytest.approx(capacitance * swing, rel=1e-3)
    assert delivered_charge(t, current, t_start=0, t_stop=60e-9) == pytest.approx(
        capacitance * swing / 2, rel=2e-2
    )
    with pytest.raises(MeasureError):
        delivered_charge(t, current, t_start=1.0)


# pulse peak and edges

def test_pulse_peak_of_cr_rc_step_response():
    tau, gain, height, t_edge = 1e-6, 2.0, 0.0667, 2e-6
    t = np.linspace(0, 10e-6, 10001)
    x = np.clip(t - t_edge, 0, None) / tau
    v = 1.2 - gain * height * x * np.exp(-x)
    amplitude, t_peak, baseline = pulse_peak(t, v, t_edge, polarity=-1)
    assert amplitude == pytest.approx(gain * height / math.e, rel=1e-5)
    assert t_peak == pytest.approx(tau, rel=1e-3)
    assert baseline == pytest.approx(1.2)
    with pytest.raises(MeasureError):
        pulse_peak(t, v, t_edge, polarity=+1)


def test_pulse_peak_on_an_unsettled_baseline_fails():
    tau, t_edge = 1e-6, 2e-6
    t = np.linspace(0, 10e-6, 10001)
    x = np.clip(t - t_edge, 0, None) / tau
    # a baseline still recovering with 20 us, 5 mV away at the edge
    v = 1.2 + 5e-3 * np.exp(-(t - t_edge) / 20e-6) - 0.13 * x * np.exp(-x)
    with pytest.raises(MeasureError):
        pulse_peak(t, v, t_edge, polarity=-1)


def test_edge_time_direction():
    t = np.linspace(0, 1, 101)
    v = np.sin(2 * np.pi * t)
    assert edge_time(t, v, 0.5, rising=True) == pytest.approx(1 / 12, abs=2e-3)
    assert edge_time(t, v, 0.5, rising=False) == pytest.approx(5 / 12, abs=2e-3)


def test_edge_times_finds_every_crossing_in_one_direction():
    t = np.linspace(0, 3, 3001)
    v = np.sin(2 * np.pi * t)
    assert edge_times(t, v, 0.5, rising=True) == pytest.approx([1 / 12, 13 / 12, 25 / 12], abs=1e-3)
    assert edge_times(t, v, 0.5, rising=False) == pytest.approx([5 / 12, 17 / 12, 29 / 12], abs=1e-3)
    assert edge_times(t, v, 2.0).size == 0
    with pytest.raises(MeasureError):
        edge_times(t[:2], v[:2], 0.5)


def test_injection_edge_from_the_pulse_itself():
    from metsdd.post import injection_edge

    t = np.linspace(0, 4e-6, 4001)
    swing = -0.096 * np.clip((t - 2e-6) / 20e-9, 0, 1)
    assert injection_edge(t, swing) == pytest.approx(2e-6 + 10e-9, abs=1e-9)
    with pytest.raises(MeasureError):
        injection_edge(t, -swing)


# I0 from DC levels

def test_i0_from_levels():
    i0, n_ut, offset = 6e-12, 0.1034, 2.37
    leakages = [10e-12, 30e-12, 100e-12]
    levels = [offset + n_ut * math.log1p(current / i0) for current in leakages]
    found, found_n_ut = i0_from_levels(leakages, levels)
    assert found == pytest.approx(i0, rel=1e-6)
    assert found_n_ut == pytest.approx(n_ut, rel=1e-6)
    # a factor of 2 in I0 must show
    doubled = [offset + n_ut * math.log1p(current / (2 * i0)) for current in leakages]
    assert i0_from_levels(leakages, doubled)[0] == pytest.approx(2 * i0, rel=1e-6)
    with pytest.raises(MeasureError):
        i0_from_levels(leakages[::-1], levels[::-1])
    with pytest.raises(MeasureError):
        i0_from_levels(leakages[:2], levels[:2])


# INL

def test_inl_of_known_bow():
    charge = np.linspace(0.2, 1.8, 9)
    peaks = 50 * charge * (1 - 0.01 * charge)
    slope, offset = np.polyfit(charge, peaks, 1)
    expected = 100 * np.max(np.abs(peaks - slope * charge - offset)) / peaks.max()
    assert inl_percent(charge, peaks) == pytest.approx(expected)
    assert inl_percent(charge, 50 * charge) == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasureError):
        inl_percent([1, 2], [1, 2])


def test_inl_equal_peaks_for_unequal_charges_fail():
    # a channel stuck in a wrong state gives the same peak whatever the charge
    charge = np.linspace(0.39, 1.85, 9)
    with pytest.raises(MeasureError):
        inl_percent(charge, np.full(9, 48.011))
    with pytest.raises(MeasureError):
        inl_percent(charge, np.full(9, 48.011), gain_range=(35, 65))


def test_inl_peaks_must_rise_in_either_order():
    charge = np.linspace(0.2, 1.8, 9)
    peaks = 50 * charge
    peaks[4], peaks[5] = peaks[5], peaks[4]
    with pytest.raises(MeasureError):
        inl_percent(charge, peaks)
    with pytest.raises(MeasureError):
        inl_percent(charge[::-1], peaks[::-1])
    assert inl_percent(charge[::-1], 50 * charge[::-1]) == pytest.approx(0, abs=1e-9)


def test_inl_gain_far_from_the_channel_fails():
    charge = np.linspace(0.2, 1.8, 9)
    assert inl_percent(charge, 50 * charge, gain_range=(35, 65)) == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasureError):
        inl_percent(charge, 25 * charge, gain_range=(35, 65))
    with pytest.raises(MeasureError):
        inl_percent(charge, 100 * charge, gain_range=(35, 65))


# operating point found or fallen back

def test_fallback_in_run_log_is_found():
    log = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert operating_point_fallback(log) == "Note: Transient op started"
    assert operating_point_fallback("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n") is None


# loop gain

def loop_two_poles(f, dc_gain, first, second):
    s = 1j * f
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_two_pole_loop():
    f = np.logspace(0, 9, 901)
    dc_gain, first, second = 1e4, 1e3, 1e7
    margin, f_unity = phase_margin(f, loop_two_poles(f, dc_gain, first, second))
    # unity where |T| = 1, solved exactly
    w = f_unity
    assert abs(loop_two_poles(np.array([w]), dc_gain, first, second))[0] == pytest.approx(1, rel=1e-3)
    expected = 180 - math.degrees(math.atan(w / first) + math.atan(w / second))
    assert margin == pytest.approx(expected, abs=0.2)
    with pytest.raises(MeasureError):
        phase_margin(f, loop_two_poles(f, 0.5, first, second))


def test_tian_on_a_known_loop():
    # A VCVS of gain -A drives x through R; the probe sits between x and y, where the loop returns.
    # With the voltage injection, I = (V(x) - A*beta*V(y) ...) solved by hand for a resistive loop.
    gain, beta, r_out, r_load = 1000.0, 0.5, 1e3, 20e3
    # voltage injection: V(x) - V(y) = 1, V(x) = -gain*beta*V(y) + r_out*(-I) with I = V(y)/r_load
    # current injection: 1 A into x, V(x) = V(y)
    def solve(voltage_injection):
        if voltage_injection:
            vy = 1.0 / (-gain * beta - r_out / r_load - 1.0) * 1.0
            vx = vy + 1.0
            current = vy / r_load
        else:
            # 1 A into x: (V(x) + gain*beta*V(x))/r_out + V(x)/r_load = 1
            vx = 1.0 / ((1 + gain * beta) / r_out + 1 / r_load)
            current = vx / r_load
        return current, vx

    a, b = solve(True)
    c, d = solve(False)
    expected = gain * beta * r_load / (r_out + r_load)
    assert tian_loop_gain(a, b, c, d).real == pytest.approx(expected, rel=1e-9)


# wake-up time

def approach(t, final, start, tau, t0):
    return final + (start - final) * np.exp(-np.clip(t - t0, 0, None) / tau)


def test_wake_time_known_answer():
    t = np.linspace(0, 100e-6, 100001)
    v = approach(t, 1.2, 1.5, 5e-6, 10e-6)
    # outside 5 mV until 5 us * ln(300/5) after 10 us
    expected_settle = 5e-6 * math.log(300 / 5) + 10e-6
    wake, after = wake_time(t, v, 1.2, t_start=2e-6, t_ready=40e-6)
    assert wake == pytest.approx(40e-6 - 2e-6)
    assert after < 5e-3
    wake, after = wake_time(t, v, 1.2, t_start=2e-6, t_ready=20e-6)
    assert wake == pytest.approx(expected_settle - 2e-6, abs=2e-9)
    assert after > 5e-3


def test_wake_time_final_value_beyond_record():
    # The record ends while still moving: taking its last sample as settled would read early.
    t = np.linspace(0, 60e-6, 60001)
    v = approach(t, 1.2, 1.5, 15e-6, 10e-6)
    with pytest.raises(MeasureError):
        wake_time(t, v, 1.2, t_start=2e-6, t_ready=40e-6)


def test_wake_time_ready_outside_record():
    t = np.linspace(0, 60e-6, 601)
    with pytest.raises(MeasureError):
        wake_time(t, np.full_like(t, 1.2), 1.2, t_start=2e-6, t_ready=80e-6)


# worst of several states

def test_worst_picks_lowest_margin_in_either_order():
    assert worst({"awake": 62.0, "reset": 48.0}, lower_is_worse=True) == ("reset", 48.0)
    assert worst({"reset": 48.0, "awake": 62.0}, lower_is_worse=True) == ("reset", 48.0)
    assert worst({"a": 0.3, "b": 0.6}, lower_is_worse=False) == ("b", 0.6)
    assert worst({"b": 0.6, "a": 0.3}, lower_is_worse=False) == ("b", 0.6)
    with pytest.raises(MeasureError):
        worst({}, lower_is_worse=True)


# noise shares

def test_noise_contributors_sum_sources_not_the_bare_entry(tmp_path):
    from pathlib import Path

    from metsdd.post import noise_contributors
    from metsdd.spicedata import DataError

    case = Path(__file__).parent / "cases" / "noise_parts.txt"
    shares = dict(noise_contributors(case, 1e-4))
    assert shares["n.xch.xcore.xm1"] == pytest.approx(5.0)  # 3 and 4 in quadrature, not the bare 9
    assert shares["n.xch.xshaper.xr1s"] == pytest.approx(1.0)
    assert shares["rshot"] == pytest.approx(2.0)
    assert shares["vpulse"] == pytest.approx(0.6)
    order = [name for name, _ in noise_contributors(case, 1e-4)]
    assert order[:2] == ["n.xch.xcore.xm1", "rshot"]
    garbled = tmp_path / "parts.txt"
    garbled.write_text("onoise_total_rshot = lots\n")
    with pytest.raises(DataError):
        noise_contributors(garbled, 1e-4)
    empty = tmp_path / "empty.txt"
    empty.write_text("onoise_total = 1e-4\n")
    with pytest.raises(DataError):
        noise_contributors(empty, 1e-4)


def test_run_log_fallback_or_missing_log_fails(tmp_path):
    from metsdd.post import check_run_log

    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(MeasureError):
        check_run_log(tmp_path)
    (tmp_path / "run.log").write_text("Initial Transient Solution\n")
    check_run_log(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(ValueError):
        check_run_log(tmp_path)


# step response of the vfp servo

def second_order_step(t, t_step, zeta, f_natural, height):
    x = np.clip(t - t_step, 0, None) * 2 * np.pi * f_natural
    root = math.sqrt(1 - zeta**2)
    response = 1 - np.exp(-zeta * x) * (np.cos(root * x) + zeta / root * np.sin(root * x))
    return 1.65 + height * response


def test_step_overshoot_of_known_second_order():
    t = np.linspace(0, 60e-6, 30001)
    for zeta, height in ((0.4, 4e-3), (0.7, -4e-3)):
        v = second_order_step(t, 10e-6, zeta, 0.2e6, height)
        expected = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta**2))
        overshoot, t_settle, step = step_overshoot(t, v, 10e-6)
        assert overshoot == pytest.approx(expected, rel=0.01)
        assert step == pytest.approx(height, rel=1e-3)
        assert 0 < t_settle < 50e-6


def test_step_overshoot_of_first_order_is_zero():
    t = np.linspace(0, 60e-6, 6001)
    v = 1.65 + 4e-3 * (1 - np.exp(-np.clip(t - 10e-6, 0, None) / 2e-6))
    overshoot, t_settle, _ = step_overshoot(t, v, 10e-6)
    assert overshoot == pytest.approx(0, abs=1e-3)
    # 2 % of the step is reached after ln(50) time constants
    assert t_settle == pytest.approx(2e-6 * math.log(50), rel=0.01)


def test_step_overshoot_unsettled_or_flat_fails():
    t = np.linspace(0, 60e-6, 6001)
    with pytest.raises(MeasureError):
        step_overshoot(t, 1.65 + 4e-3 * np.sin(2 * np.pi * 0.1e6 * t) * (t > 10e-6), 10e-6)
    with pytest.raises(MeasureError):
        step_overshoot(t, np.full(t.size, 1.65), 10e-6)
