"""Figures of the channel's benches, computed from what each deck wrote in its run folder.

Run from the project root as `python3 -m metsdd.post BENCH`; the folder comes from SIGNOFF_DIR
(or a second argument). Each figure is printed as 'name = value' in the unit its name ends with.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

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
    rms_from_density,
    pulse_peak,
    step_overshoot,
    tian_loop_gain,
    wake_time,
)
from metsdd.junctions import NetlistError, junctions, read_record
from metsdd.spicedata import DataError, read_columns, read_complex, read_figures

# The channel's gain lies near 50 mV/fC at every corner; an INL run far from it measured something else.
INL_GAIN_RANGE_MV_FC = (35.0, 65.0)


def check_run_log(folder):
    """Fail a run whose log is missing or shows an operating point that fell back to a transient one."""
    path = folder / "run.log"
    if not path.is_file():
        raise DataError(f"{path}: no run log")
    line = operating_point_fallback(path.read_text(errors="replace"))
    if line is not None:
        raise MeasureError(f"the operating point was not found (the log says '{line}')")


def worst(values, lower_is_worse):
    """The worst of several named figures, as (name, value)."""
    if not values:
        raise MeasureError("worst: no values")
    pick = min if lower_is_worse else max
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def emit(name, value):
    print(f"{name} = {value:.6g}")


def injection_edge(t, swing):
    """Time of the injection pulse's falling 50 % point, found in its own waveform."""
    middle = 0.5 * (swing[0] + swing.min())
    if not swing[0] - swing.min() > 0:
        raise MeasureError("injection_edge: the pulse never falls")
    return edge_time(t, swing, middle, rising=False)


def injection(t, pulse, current):
    """Injection time and the size of the charge delivered from 100 ns before it (electrons are negative)."""
    t_edge = injection_edge(t, pulse)
    return t_edge, -delivered_charge(t, current, t_start=t_edge - 100e-9)


def injected_pulse(folder, stem):
    """Delivered charge, shaper peak and peaking time of one injection run."""
    data = read_columns(folder / f"{stem}.txt", ["v(out)", "i(vsense)", "v(pulse)"])
    t = data["scale"]
    t_half, charge = injection(t, data["v(pulse)"], data["i(vsense)"])
    amplitude, t_peak, baseline = pulse_peak(t, data["v(out)"], t_half, polarity=-1)
    if charge <= 0:
        raise MeasureError(f"{stem}: the injection delivered no negative charge")
    return charge, amplitude, t_peak, baseline, t


def channel(folder):
    figures = read_figures(folder / "figures.txt")
    charge, amplitude, t_peak, _, _ = injected_pulse(folder, "pulse")
    supplies = read_columns(folder / "supply.txt", ["i(vdda)", "i(vddd)", "i(vddi)"])
    t = supplies["scale"]
    idle = (t > figures["t_idle_start"]) & (t < figures["t_idle_stop"])
    if idle.sum() < 3:
        raise MeasureError("channel: no idle samples")
    # Sources return negative current when they deliver power. vdda also feeds the bench's reference
    # branch, which is not the channel's; the mirror's output into the iref pin is.
    vdda, vddd = figures["vdda_v"], figures["vddd_v"]
    power = vdda * (-np.mean(supplies["i(vdda)"][idle]) - figures["iref_source_a"])
    power += vddd * -np.mean(supplies["i(vddd)"][idle])
    power += figures["vddi_v"] * -np.mean(supplies["i(vddi)"][idle])
    pulse = read_columns(folder / "pulse.txt", ["v(out)"])
    quiet = (pulse["scale"] > figures["t_idle_start"]) & (pulse["scale"] < figures["t_idle_stop"])
    drift = np.ptp(pulse["v(out)"][quiet])
    if drift > 2e-3:
        raise MeasureError(f"channel: the output moves {drift * 1e3:.2f} mV before the injection")
    emit("charge_fc", charge * 1e15)
    emit("gain_mv_fc", amplitude * 1e3 / (charge * 1e15))
    emit("tpeak_us", t_peak * 1e6)
    emit("power_mw", power * 1e3)


def enc(folder):
    charge, amplitude, t_peak, _, _ = injected_pulse(folder, "pulse")
    spectrum = read_columns(folder / "noise.txt", ["onoise_spectrum"])
    peak_per_electron = amplitude / charge * ELECTRON
    value = enc_electrons(spectrum["scale"], spectrum["onoise_spectrum"], peak_per_electron)
    emit("charge_fc", charge * 1e15)
    emit("tpeak_us", t_peak * 1e6)
    emit("peak_uv_per_e", peak_per_electron * 1e6)
    emit("enc_e", value)
    contributors = noise_contributors(folder / "noise_parts.txt", peak_per_electron)
    for name, electrons in contributors[:8]:
        print(f"noise share {name}: {electrons:.2f} e-")
    print("enc_e is a .noise result: output rms noise from 10 Hz to 100 MHz over the peak for one electron")


def noise_contributors(path, peak_per_electron):
    """Integrated output noise of each device, in electrons, largest first.

    ngspice lists each generator as onoise_total_<instance>[_<source>]. A device's bare entry is not
    the sum of its sources for OSDI models, so the sources are added in quadrature instead, and the
    bare entry is used only for a device that lists no sources.
    """
    groups = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("onoise_total_"):
            continue
        try:
            number = float(value.split()[0])
        except (ValueError, IndexError):
            raise DataError(f"{path}: '{line.strip()}' has no number") from None
        entry = name[len("onoise_total_"):]
        head, dot, last = entry.rpartition(".")
        instance = head if dot else entry.split("_")[0]
        groups.setdefault(instance, []).append((entry, number))
    if not groups:
        raise DataError(f"{path}: no per-generator noise totals")
    parts = []
    for instance, entries in groups.items():
        bare = min(entries, key=lambda item: len(item[0]))
        sources = [number for entry, number in entries if len(entry) > len(bare[0])]
        rms = math.sqrt(sum(number**2 for number in sources)) if sources else bare[1]
        parts.append((instance, rms / peak_per_electron))
    return sorted(parts, key=lambda part: -part[1])


def inl(folder):
    figures = read_figures(folder / "figures.txt")
    count = int(figures["points"])
    charges, peaks = [], []
    for index in range(count):
        charge, amplitude, _, _, _ = injected_pulse(folder, f"pulse_{index}")
        charges.append(charge * 1e15)
        peaks.append(amplitude * 1e3)
        print(f"point {index}: {charge * 1e15:.4f} fC delivered, peak {amplitude * 1e3:.3f} mV")
    emit("charge_min_fc", min(charges))
    emit("charge_max_fc", max(charges))
    emit("inl_pct", inl_percent(charges, peaks, gain_range=INL_GAIN_RANGE_MV_FC))


def fitted_i0(figures):
    # the sweep runs from 10 to 100 pA in steps of 5 pA, so its points 0, 4 and 18 are 10, 30 and 100 pA
    if figures.get("sweep_points") != 19:
        raise MeasureError(f"the leakage sweep has {figures.get('sweep_points')} points, not 19")
    return i0_from_levels(
        [figures[f"leak_{index}_a"] for index in range(3)],
        [figures[f"pre_out_{index}_v"] for index in range(3)],
    )


def i0(folder):
    current, n_ut = fitted_i0(read_figures(folder / "figures.txt"))
    emit("i0_pa", current * 1e12)
    emit("ln_i0", math.log(current))
    emit("n_ut_mv", n_ut * 1e3)


# time after the injection at which the preamplifier's own response has settled (its loop crosses
# unity near 30 MHz; the overshoot peaks about 0.2 us after the injection and is gone by 0.5 us)
DECAY_SETTLE = 1e-6


def decay(folder):
    figures = read_figures(folder / "figures.txt")
    data = read_columns(folder / "tail.txt", ["v(pre_out)", "i(vsense)", "v(pulse)"])
    reference = read_columns(folder / "reference.txt", ["v(pre_out)"])
    t = data["scale"]
    for name, record in (("tail", t), ("reference", reference["scale"])):
        if record[-1] < 0.999 * figures["t_stop"]:
            raise MeasureError(f"decay: the {name} record ends at {record[-1] * 1e6:.1f} us")
    # the record with no injection carries the same start and drift, so only the pulse's own tail is left
    v = data["v(pre_out)"] - np.interp(t, reference["scale"], reference["v(pre_out)"])
    t_inject, charge = injection(t, data["v(pulse)"], data["i(vsense)"])
    # The baseline must end before the edge starts: a sample on the edge shifts it by a tenth of a
    # millivolt, which moves the fitted constant by several per cent.
    before = (t > t_inject - 10e-6) & (t < t_inject - 50e-9)
    if before.sum() < 2:
        raise MeasureError("decay: no baseline before the injection")
    baseline = float(np.mean(v[before]))
    step = float(np.max(v[t > t_inject]) - baseline)
    tau, used = fit_decay(t, v, baseline, step, t_after=t_inject)
    i0, n_ut = fitted_i0(figures)
    # small-signal value: Cf from the delivered charge and the settled step, Mf's resistance
    # N*Ut/(I_L + I0) from the DC levels. The peak holds the preamplifier's overshoot, 1 to 2.5 mV of
    # 66 mV in the drawn channel, which is no charge on Cf; the step is read once that has settled,
    # 1 us after the injection, and taken back to the injection with the fitted constant.
    settled = (float(np.interp(t_inject + DECAY_SETTLE, t, v)) - baseline) * math.exp(DECAY_SETTLE / tau)
    tau_small_signal = charge / settled * n_ut / (figures["tail_leak_a"] + i0)
    emit("charge_fc", charge * 1e15)
    emit("step_mv", step * 1e3)
    emit("step_settled_mv", settled * 1e3)
    emit("fit_samples", used)
    emit("tau_us", tau * 1e6)
    emit("tau_small_signal_us", tau_small_signal * 1e6)
    emit("tau_error_pct", abs(tau / tau_small_signal - 1) * 100)
    emit("i0_pa", i0 * 1e12)
    emit("n_ut_mv", n_ut * 1e3)


def wakeup(folder):
    figures = read_figures(folder / "figures.txt")
    data = read_columns(folder / "wake.txt", ["v(out)", "v(ready)", "v(pre_out)"])
    t = data["scale"]
    t_start = figures["t_start"]
    t_ready = edge_time(t, data["v(ready)"], 0.5 * figures["vddd_v"], rising=True, after=t_start)
    wake, after_ready = wake_time(t, data["v(out)"], figures["out_settled_v"], t_start, t_ready)
    # The shaper is AC-coupled, so a preamplifier stuck far from its level can leave out clean; pre_out
    # is judged against its own settled level from the same operating point.
    pre_out_error = np.abs(data["v(pre_out)"][t >= t_ready] - figures["pre_out_settled_v"])
    emit("ready_us", (t_ready - t_start) * 1e6)
    emit("wake_us", wake * 1e6)
    emit("after_ready_mv", after_ready * 1e3)
    emit("pre_out_after_ready_mv", float(np.max(pre_out_error)) * 1e3)
    # a forced run with a lowered ib_mf also records the I0 that it gave
    if "sweep_points" in figures:
        current, _ = fitted_i0(figures)
        emit("i0_pa", current * 1e12)
    return figures


def powerup(folder):
    figures = wakeup(folder)
    listed = junctions()
    record = read_record(folder / "junctions.txt", listed)
    between = [(diffusion, well, names) for diffusion, well, names, crossing in listed if crossing]
    if not between:
        raise MeasureError("powerup: the schematics give no junction between the vdda and vddi domains")
    for label, chosen in (("between the domains", between), ("of any well", [entry[:3] for entry in listed])):
        diffusion, well, names = max(chosen, key=lambda entry: record[entry[:2]])
        print(f"largest forward voltage {label}: {diffusion} in the well on {well} ({', '.join(names)})")
    emit("junctions", len(listed))
    emit("junctions_between", len(between))
    emit("forward_all_mv", max(record.values()) * 1e3)
    emit("forward_mv", max(record[(diffusion, well)] for diffusion, well, _ in between) * 1e3)
    # with a skew: the largest current into the source of the supply still down, and the current
    # drawn from the one that is up before the other comes (both zero with no skew)
    emit("into_late_ua", max(figures["into_late_a"], 0.0) * 1e6)
    emit("idle_early_ua", figures["idle_early_a"] * 1e6)


def stability(folder):
    states = {}
    for state in ("awake", "reset"):
        voltage = read_complex(folder / f"loop_{state}_v.txt", ["probe_i", "probe_v"])
        current = read_complex(folder / f"loop_{state}_i.txt", ["probe_i", "probe_v"])
        loop = tian_loop_gain(
            voltage["probe_i"], voltage["probe_v"], current["probe_i"], current["probe_v"]
        )
        margin, f_unity = phase_margin(voltage["scale"], loop)
        emit(f"pm_{state}_deg", margin)
        emit(f"funity_{state}_mhz", f_unity * 1e-6)
        emit(f"dc_loop_gain_{state}_db", 20 * math.log10(abs(loop[0])))
        states[state] = margin
    _, margin = worst(states, lower_is_worse=True)
    emit("pm_deg", margin)


def servo_step(folder):
    figures = read_figures(folder / "figures.txt")
    data = read_columns(folder / "step.txt", ["v(xch.xcore.vfp)"])
    overshoot, t_settle, step = step_overshoot(data["scale"], data["v(xch.xcore.vfp)"], figures["t_step"])
    emit("step_mv", step * 1e3)
    emit("overshoot_pct", overshoot)
    emit("settle_us", t_settle * 1e6)


def margins(folder):
    least = {}
    lines = (folder / "margins.txt").read_text().splitlines()
    for line in lines[1:]:
        fields = line.split()
        try:
            block, device, margin = fields[0], fields[1], float(fields[2])
        except (IndexError, ValueError):
            raise DataError(f"margins.txt: '{line}' has no margin") from None
        if block not in least or margin < least[block][1]:
            least[block] = (device, margin)
    if set(least) != {"bias_dist", "csa_core"}:
        raise DataError("margins.txt: both blocks must be listed")
    for block, (device, margin) in sorted(least.items()):
        print(f"least margin in {block}: {device}")
        emit(f"{block}_margin_mv", margin * 1e3)
    emit("replica_offset_mv", read_figures(folder / "offset.txt")["replica_offset_v"] * 1e3)


# the routed sequencer's subcircuit, as the power-down bench instantiates it
SEQUENCER_PORTS = ["bias_en", "clk", "pd", "ready", "reset", "rst_n", "supply_ok", "VDD", "VSS"]
RTL = Path(__file__).resolve().parent.parent / "rtl" / "metsdd_seq.sv"
# The sequencer drops bias_en on the fourth gated edge after pd: two synchroniser stages, then the
# closing states. One edge more is allowed for pd arriving just before an edge.
CLOSE_EDGES = 5


def sequencer_ports(folder):
    """Ports of the metsdd_seq subcircuit in the deck that signoff wrote."""
    for name in ("run.sp", "cells.spice"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == "metsdd_seq":
                return fields[2:]
    raise DataError(f"{folder}: no subcircuit metsdd_seq in the deck")


def window_mean(t, value, start, stop):
    """Time average of a waveform over [start, stop], from ngspice's unevenly spaced points."""
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"the window {start:.3g} to {stop:.3g} s lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, value)], value[inside], [np.interp(stop, t, value)]))
    return float(np.trapezoid(values, times) / (stop - start))


def rtl_parameter(name, path=RTL):
    """The default of an integer parameter of the sequencer's RTL."""
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", Path(path).read_text())
    if len(found) != 1:
        raise DataError(f"{path}: parameter {name} found {len(found)} times")
    return int(found[0])


def check_sequence(t, clock, pd_level, bias_en, reset, vddd, t_bias):
    """The routed sequencer's steps: T_BIAS clock edges from bias_en to the release, and bias_en low
    within CLOSE_EDGES edges of pd. Returns (edges to the release, edges to bias_en low)."""
    middle = 0.5 * vddd
    edges = edge_times(t, clock, middle, rising=True)
    t_bias_en = edge_time(t, bias_en, middle, rising=True)
    t_release = edge_time(t, reset, middle, rising=False, after=t_bias_en)
    t_pd = edge_time(t, pd_level, middle, rising=True, after=t_release)
    t_off = edge_time(t, bias_en, middle, rising=False, after=t_pd)
    to_release = int(np.sum((edges > t_bias_en) & (edges < t_release)))
    to_off = int(np.sum((edges > t_pd) & (edges < t_off)))
    if to_release != t_bias:
        raise MeasureError(f"pd: {to_release} clock edges from bias_en to the release, the RTL asks for {t_bias}")
    if to_off > CLOSE_EDGES:
        raise MeasureError(f"pd: bias_en fell {to_off} clock edges after pd, more than {CLOSE_EDGES}")
    return to_release, to_off


def pd(folder):
    ports = sequencer_ports(folder)
    if ports != SEQUENCER_PORTS:
        raise MeasureError(f"metsdd_seq has ports {' '.join(ports)}, not {' '.join(SEQUENCER_PORTS)}")
    figures = read_figures(folder / "figures.txt")
    data = read_columns(
        folder / "currents.txt",
        ["i(vdda)", "i(vddd)", "i(vddi)", "i(viref)", "v(pd)", "v(bias_en)", "v(reset)", "v(ready)", "v(clock)"],
    )
    t = data["scale"]
    vddd = figures["vddd_v"]
    start, window, t_pd = figures["window_start"], figures["window"], figures["t_pd"]

    # The sequence must have reached the awake state before pd rose and the power-down state by the
    # first window, or the bench measured something else.
    before = t < t_pd
    if not np.any(data["v(bias_en)"][before] > 0.9 * vddd):
        raise MeasureError("pd: bias_en never rose before pd")
    if not np.any(data["v(reset)"][before] < 0.1 * vddd):
        raise MeasureError("pd: the reset was never released before pd")
    late = t >= start
    if not np.all(data["v(pd)"][late] > 0.9 * vddd):
        raise MeasureError("pd: pd is not high over the windows")
    if np.any(data["v(bias_en)"][late] > 0.1 * vddd) or np.any(data["v(ready)"][late] > 0.1 * vddd):
        raise MeasureError("pd: bias_en or ready is high in power-down")
    if np.any(data["v(reset)"][late] < 0.9 * vddd):
        raise MeasureError("pd: the reset is open in power-down")
    to_release, to_off = check_sequence(t, data["v(clock)"], data["v(pd)"], data["v(bias_en)"], data["v(reset)"],
                                        vddd, rtl_parameter("T_BIAS"))

    # Sources return negative current when they deliver power. vdda also feeds the bench's reference
    # branch; only the mirror's output into the iref pin belongs to the channel.
    windows = []
    for index in range(2):
        low, high = start + index * window, start + (index + 1) * window
        vdda = -window_mean(t, data["i(vdda)"], low, high) - figures["iref_source_a"]
        iref = window_mean(t, data["i(viref)"], low, high)
        vddd_pin = -window_mean(t, data["i(vddd)"], low, high)
        vddi_pin = -window_mean(t, data["i(vddi)"], low, high)
        windows.append((vdda - iref, vddd_pin, vddi_pin, iref))
    totals = [sum(parts) for parts in windows]
    drift = totals[1] - totals[0]
    # the two windows must agree, or the channel was still settling into power-down
    if abs(drift) > max(0.02 * abs(totals[1]), 2e-9):
        raise MeasureError(f"pd: the current moved by {drift * 1e9:.2f} nA between the windows")
    vdda_pin, vddd_pin, vddi_pin, iref = windows[1]
    emit("idd_vdda_ua", vdda_pin * 1e6)
    emit("idd_vddd_ua", vddd_pin * 1e6)
    emit("idd_vddi_ua", vddi_pin * 1e6)
    emit("idd_iref_ua", iref * 1e6)
    emit("idd_drift_ua", drift * 1e6)
    emit("edges_to_release", to_release)
    emit("edges_to_off", to_off)
    emit("idd_ua", totals[1] * 1e6)


def pileup(folder):
    figures = read_figures(folder / "figures.txt")
    lone_charge, lone_amplitude, _, _, _ = injected_pulse(folder, "pulse_small")
    names = ["v(out)", "i(vsense)", "v(pulse)"]
    large = read_columns(folder / "pulse_large.txt", names)
    both = read_columns(folder / "pulse_both.txt", names)
    # The two runs have their own time steps, so both go onto one grid finer than either's largest step.
    t = np.arange(0.0, min(large["scale"][-1], both["scale"][-1]), 2e-9)
    difference = {name: np.interp(t, both["scale"], both[name]) - np.interp(t, large["scale"], large[name])
                  for name in names}
    t_edge, charge = injection(t, difference["v(pulse)"], difference["i(vsense)"])
    if abs(t_edge - figures["t_small"]) > 50e-9:
        raise MeasureError(f"pileup: the second step lies at {t_edge * 1e6:.3f} us")
    # the two runs differ by their own integration error too, so the baseline may move more here
    amplitude, t_peak, _ = pulse_peak(t, difference["v(out)"], t_edge, polarity=-1, baseline_drift=0.5e-3)
    _, large_charge = injection(large["scale"], large["v(pulse)"], large["i(vsense)"])
    if charge <= 0 or large_charge <= 0:
        raise MeasureError("pileup: an injection delivered no negative charge")
    lone_gain = lone_amplitude / lone_charge
    gain = amplitude / charge
    emit("large_charge_fc", large_charge * 1e15)
    emit("charge_fc", charge * 1e15)
    emit("lone_gain_mv_fc", lone_gain * 1e-12)
    emit("gain_mv_fc", gain * 1e-12)
    emit("tpeak_us", t_peak * 1e6)
    emit("gain_ratio", gain / lone_gain)


# the frequencies at which the supply rejection is printed, Hz
SUPPLY_FREQUENCIES = {"10khz": 1e4, "100khz": 1e5, "1mhz": 1e6}
SUPPLY_PINS = ("vdda", "vddi", "vddd")
RIPPLE_V = 1e-3
# The ripple that the datasheet allows on vddi, rms, alone or with vdda moving with it (one regulator)
VDDI_RIPPLE_V = 10e-6


def supply_gains(folder, pin):
    """|out / pin| at each frequency of SUPPLY_FREQUENCIES, from the bench's AC run on that pin."""
    data = read_complex(folder / f"psrr_{pin}.txt", ["out_gain"])
    f, gain = data["scale"], np.abs(data["out_gain"])
    gains = {}
    for name, frequency in SUPPLY_FREQUENCIES.items():
        if not f[0] <= frequency <= f[-1]:
            raise MeasureError(f"psrr: {frequency:g} Hz lies outside the sweep of {pin}")
        gains[name] = float(np.exp(np.interp(math.log(frequency), np.log(f), np.log(gain))))
    return gains


def psrr(folder):
    spectrum = read_columns(folder / "noise.txt", ["onoise_spectrum"])
    noise = rms_from_density(spectrum["scale"], spectrum["onoise_spectrum"])
    worst_gain = {}
    for pin in SUPPLY_PINS:
        gains = supply_gains(folder, pin)
        for name, value in gains.items():
            emit(f"{pin}_gain_{name}_db", 20 * math.log10(value))
        worst_gain[pin] = max(gains.values())
    emit("noise_uv", noise * 1e6)
    for pin in SUPPLY_PINS:
        emit(f"{pin}_ripple_uv", worst_gain[pin] * RIPPLE_V * 1e6)
    emit("vdda_ripple_to_noise", worst_gain["vdda"] * RIPPLE_V / noise)
    common = supply_gains(folder, "common")
    for name, value in common.items():
        emit(f"common_gain_{name}_db", 20 * math.log10(value))
    vddi_gain = max(worst_gain["vddi"], max(common.values()))
    emit("vddi_budget_ripple_uv", vddi_gain * VDDI_RIPPLE_V * 1e6)
    emit("vddi_ripple_to_noise", vddi_gain * VDDI_RIPPLE_V / noise)
    print("ripple is the output for 1 mV on the pin at the worst of 10 kHz, 100 kHz and 1 MHz; noise_uv is the"
          " .noise rms at the output from 10 Hz to 100 MHz; common is vdda and vddi moving together; the vddi"
          f" budget is {VDDI_RIPPLE_V * 1e6:g} uV rms on vddi alone or with vdda")


def recovery(folder):
    data = read_columns(folder / "recovery.txt", ["v(out)", "i(vsense)", "v(pulse)"])
    t, out = data["scale"], data["v(out)"]
    t_edge, charge = injection(t, data["v(pulse)"], data["i(vsense)"])
    before = (t > t_edge - 2e-6) & (t < t_edge - 50e-9)
    if before.sum() < 2:
        raise MeasureError("recovery: no baseline before the injection")
    baseline = float(np.mean(out[before]))
    # After the preamplifier leaves saturation the output creeps back over a long tail, so the record
    # must end within half the 5 mV band over its last 10 us, and run 20 us past the recovery.
    settle, _ = wake_time(t, out, baseline, t_edge, t_edge, tail_tolerance=2.5e-3)
    if t[-1] - (t_edge + settle) < 20e-6:
        raise MeasureError("recovery: the record ends less than 20 us after the recovery")
    emit("charge_fc", charge * 1e15)
    emit("excursion_v", float(np.max(np.abs(out[t > t_edge] - baseline))))
    emit("recovery_us", settle * 1e6)


def range_switch(folder):
    figures = read_figures(folder / "figures.txt")
    data = read_columns(folder / "switch.txt", ["v(out)", "v(tsel)"])
    t, out, select = data["scale"], data["v(out)"], data["v(tsel)"]
    middle = 0.5 * figures["vddd_v"]
    t_up = edge_time(t, select, middle, rising=True)
    t_down = edge_time(t, select, middle, rising=False, after=t_up)
    # each change is judged on its own stretch of the record, against the range it went to
    window = t < t_down
    settle_up, _ = wake_time(t[window], out[window], figures["out_short_v"], t_up, t_up)
    settle_down, _ = wake_time(t, out, figures["out_long_v"], t_down, t_down)
    emit("offset_mv", (figures["out_short_v"] - figures["out_long_v"]) * 1e3)
    emit("excursion_mv", float(np.max(np.abs(out[t > t_up] - figures["out_long_v"]))) * 1e3)
    emit("settle_short_us", settle_up * 1e6)
    emit("settle_long_us", settle_down * 1e6)
    emit("settle_us", max(settle_up, settle_down) * 1e6)


BENCHES = {
    "channel": channel,
    "enc": enc,
    "inl": inl,
    "decay": decay,
    "wakeup": wakeup,
    "powerup": powerup,
    "stab_csa": stability,
    "stab_shaper": stability,
    "servo_step": servo_step,
    "margins": margins,
    "i0": i0,
    "pd": pd,
    "pileup": pileup,
    "psrr": psrr,
    "recovery": recovery,
    "range_switch": range_switch,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m metsdd.post {{{','.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print(f"post: no run folder '{folder}'", file=sys.stderr)
        return 2
    try:
        check_run_log(folder)
        BENCHES[argv[1]](folder)
    except (MeasureError, DataError, NetlistError, KeyError) as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
