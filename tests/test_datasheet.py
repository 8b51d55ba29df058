import math
import sys
from pathlib import Path

import numpy as np
import pytest

from metsdd.measure import MeasureError
from metsdd.post import main, pd, pileup, psrr, range_switch, recovery, rtl_parameter, window_mean
from metsdd.spicedata import DataError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402


def write_columns(path, names, columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text(" ".join(["time"] + names) + "\n" + "\n".join(rows) + "\n")


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# time average over uneven steps

def test_window_mean_of_a_ramp_on_uneven_steps():
    t = np.array([0.0, 0.1, 0.15, 0.7, 1.0, 2.0])
    assert window_mean(t, 3 * t, 0.2, 0.8) == pytest.approx(1.5, rel=1e-12)


def test_window_mean_rejects_a_window_past_the_record():
    with pytest.raises(MeasureError):
        window_mean(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 1.5)


# power-down current

PORTS = "bias_en clk pd ready reset rst_n supply_ok VDD VSS"
VDDD = 1.32
PERIOD = 500e-9


def logic(t, rise, fall=None):
    """A level high from rise to fall, with 2.5 ns edges."""
    up = np.clip((t - rise) / 2.5e-9, 0, 1)
    down = np.ones_like(t) if fall is None else 1 - np.clip((t - fall) / 2.5e-9, 0, 1)
    return VDDD * np.minimum(up, down)


def pd_run(folder, ports=PORTS, log="No. of Data Rows : 10\n", vddd_ua=0.4, late_step_ua=0.0, bias_rises=True,
           release_edges=11, off_edges=4):
    """A pd record: the clock rises every 500 ns, bias_en 1 ns after the edge at 1.5 us, the release
    release_edges edges later, pd at 7.6 us and bias_en low off_edges edges after it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log)
    (folder / "run.sp").write_text(f"* deck\n.SUBCKT metsdd_seq {ports}\n.ENDS metsdd_seq\n")
    (folder / "figures.txt").write_text(
        "window_start = 1.11e-05\nwindow = 1.5e-06\nt_pd = 7.6e-06\nvddd_v = 1.32\niref_source_a = 2e-06\n"
    )
    t = np.linspace(0, 14.1e-6, 28201)
    # a clock-rate swing on vddd far above the mean, which whole periods must average out
    vddd_current = vddd_ua * 1e-6 + 50e-6 * np.sin(2 * np.pi * 2e6 * t)
    vddd_current = vddd_current + np.where(t > 12.1e-6, late_step_ua * 1e-6, 0.0)
    vdda = -(2e-6 + 30e-9 + 2e-12)
    phase = np.mod(t, PERIOD)
    clock = VDDD * np.clip(np.minimum(phase, PERIOD / 2 + 2.5e-9 - phase) / 2.5e-9, 0, 1)
    t_bias = 3 * PERIOD + 1e-9
    t_off = 8.0e-6 + (off_edges - 1) * PERIOD + 1e-9
    t_release = t_bias + release_edges * PERIOD
    pd_level = logic(t, 7.6e-6)
    bias_en = logic(t, t_bias, t_off) if bias_rises else np.zeros_like(t)
    reset = VDDD - logic(t, t_release, t_off - PERIOD)
    write_columns(
        folder / "currents.txt",
        ["i(vdda)", "i(vddd)", "i(vddi)", "i(viref)", "v(pd)", "v(bias_en)", "v(reset)", "v(ready)", "v(clock)"],
        [t, np.full_like(t, vdda), -vddd_current, np.full_like(t, -5e-9), np.full_like(t, 2e-12), pd_level,
         bias_en, reset, np.zeros_like(t), clock],
    )
    return folder


def test_pd_sums_the_pins(tmp_path, capsys):
    pd(pd_run(tmp_path / "run"))
    figures = figures_of(capsys.readouterr().out)
    assert figures["idd_vdda_ua"] == pytest.approx(0.030, abs=2e-5)
    assert figures["idd_iref_ua"] == pytest.approx(2e-6, rel=1e-6)
    assert figures["idd_vddd_ua"] == pytest.approx(0.4, rel=2e-3)
    assert figures["idd_vddi_ua"] == pytest.approx(0.005, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(0.435, rel=2e-3)
    assert figures["edges_to_release"] == 11
    assert figures["edges_to_off"] == 4


@pytest.mark.parametrize("release_edges", [10, 12])
def test_pd_fails_on_a_one_cycle_miscount(tmp_path, release_edges):
    with pytest.raises(MeasureError, match="clock edges from bias_en to the release"):
        pd(pd_run(tmp_path / "run", release_edges=release_edges))


def test_pd_fails_on_a_late_power_down(tmp_path):
    with pytest.raises(MeasureError, match="bias_en fell"):
        pd(pd_run(tmp_path / "run", off_edges=6))


def test_pd_fails_without_the_clock(tmp_path):
    folder = pd_run(tmp_path / "run")
    path = folder / "currents.txt"
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(DataError):
        pd(folder)


def test_rtl_parameter_reads_the_default_and_fails_on_a_missing_one(tmp_path):
    assert rtl_parameter("T_BIAS") == 11
    (tmp_path / "seq.sv").write_text("module m #(parameter int OTHER = 3) ();\nendmodule\n")
    with pytest.raises(DataError):
        rtl_parameter("T_BIAS", tmp_path / "seq.sv")


def test_pd_fails_on_swapped_ports(tmp_path):
    with pytest.raises(MeasureError):
        pd(pd_run(tmp_path / "run", ports="bias_en clk pd reset ready rst_n supply_ok VDD VSS"))


def test_pd_fails_without_the_sequencer(tmp_path):
    folder = pd_run(tmp_path / "run")
    (folder / "run.sp").write_text("* deck\n")
    with pytest.raises(DataError):
        pd(folder)


def test_pd_fails_when_the_sequence_never_woke(tmp_path):
    with pytest.raises(MeasureError):
        pd(pd_run(tmp_path / "run", bias_rises=False))


def test_pd_fails_while_the_current_still_moves(tmp_path):
    with pytest.raises(MeasureError):
        pd(pd_run(tmp_path / "run", late_step_ua=0.1))


def test_pd_fails_on_a_transient_operating_point(tmp_path):
    folder = pd_run(tmp_path / "run", log="Note: Transient op started\nNote: Transient op finished successfully\n")
    assert main(["post", "pd", str(folder)]) == 1


# pile-up

def shaped(t, t_edge, charge, gain, tau=1e-6):
    """A CR-RC response to a step of charge, peaking at charge * gain after tau (negative-going)."""
    x = np.clip(t - t_edge - 20e-9, 0, None) / tau
    return -charge * gain * x * np.exp(1 - x)


def injection(t, steps):
    """The injection source's voltage and the current into a 10 fF capacitor for (time, charge) steps."""
    voltage = np.zeros_like(t)
    current = np.zeros_like(t)
    for t_edge, charge in steps:
        ramp = np.clip((t - t_edge) / 20e-9, 0, 1)
        voltage -= charge / 10e-15 * ramp
        current -= np.where((t >= t_edge) & (t < t_edge + 20e-9), charge / 20e-9, 0.0)
    return voltage, current


def write_pulse(path, t, steps, gains):
    voltage, current = injection(t, steps)
    out = 1.0 + sum(shaped(t, t_edge, charge, gain) for (t_edge, charge), gain in zip(steps, gains))
    write_columns(path, ["v(out)", "i(vsense)", "v(pulse)"], [t, out, current, voltage])


def test_pileup_ratio_of_a_squeezed_pulse(tmp_path, capsys):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text("")
    (folder / "figures.txt").write_text("t_small = 7e-6\n")
    t = np.concatenate([np.arange(0, 16e-6, 2e-9)])
    gain = 50e12
    write_pulse(folder / "pulse_small.txt", t, [(7e-6, 1e-15)], [gain])
    write_pulse(folder / "pulse_large.txt", t, [(2e-6, 20e-15)], [gain])
    write_pulse(folder / "pulse_both.txt", t, [(2e-6, 20e-15), (7e-6, 1e-15)], [gain, 0.8 * gain])
    pileup(folder)
    figures = figures_of(capsys.readouterr().out)
    assert figures["gain_ratio"] == pytest.approx(0.8, rel=2e-3)
    assert figures["lone_gain_mv_fc"] == pytest.approx(50, rel=2e-3)
    assert figures["large_charge_fc"] == pytest.approx(20, rel=1e-2)
    assert figures["charge_fc"] == pytest.approx(1, rel=1e-2)


# supply rejection

def psrr_run(folder, f, gains, noise_density=1e-7):
    for pin, gain in gains.items():
        write_columns(folder / f"psrr_{pin}.txt", ["real(out_gain)", "imag(out_gain)"], [f, gain, np.zeros_like(f)])
    noise_f = np.logspace(1, 8, 141)
    write_columns(folder / "noise.txt", ["onoise_spectrum"], [noise_f, np.full_like(noise_f, noise_density)])


def test_psrr_reads_each_pin_and_frequency(tmp_path, capsys):
    f = np.logspace(3, 7, 81)
    band = (f / 1e5) / (1 + (f / 1e5) ** 2)
    psrr_run(tmp_path, f, {"vdda": 0.2 * band, "vddi": 10 * band, "vddd": 0.01 * band, "common": 12 * band})
    psrr(tmp_path)
    figures = figures_of(capsys.readouterr().out)
    assert figures["vddi_gain_100khz_db"] == pytest.approx(20 * math.log10(5), abs=1e-6)
    assert figures["vddi_gain_10khz_db"] == pytest.approx(20 * math.log10(10 * 0.1 / 1.01), abs=1e-3)
    assert figures["vddi_gain_1mhz_db"] == pytest.approx(20 * math.log10(10 * 10 / 101), abs=1e-3)
    assert figures["vdda_gain_100khz_db"] == pytest.approx(20 * math.log10(0.1), abs=1e-6)
    # white 100 nV/rtHz from 10 Hz to 100 MHz is 1 mV rms; 1 mV on vdda gives 100 uV at 100 kHz
    assert figures["noise_uv"] == pytest.approx(1000, rel=1e-3)
    assert figures["vdda_ripple_uv"] == pytest.approx(100, rel=1e-6)
    assert figures["vdda_ripple_to_noise"] == pytest.approx(0.1, rel=1e-3)
    # the vddi budget on the worse of vddi alone and both supplies together: 10 uV times 6 at 100 kHz
    assert figures["common_gain_100khz_db"] == pytest.approx(20 * math.log10(6), abs=1e-4)
    assert figures["vddi_budget_ripple_uv"] == pytest.approx(60, rel=1e-6)
    assert figures["vddi_ripple_to_noise"] == pytest.approx(0.06, rel=1e-3)


@pytest.mark.parametrize("vddi, common", [(10, 12), (12, 10)])
def test_psrr_vddi_budget_takes_the_worse_case_in_either_order(tmp_path, capsys, vddi, common):
    f = np.logspace(3, 7, 81)
    psrr_run(tmp_path, f, {"vdda": 0.2 + 0 * f, "vddi": vddi + 0 * f, "vddd": 0.01 + 0 * f, "common": common + 0 * f})
    psrr(tmp_path)
    assert figures_of(capsys.readouterr().out)["vddi_budget_ripple_uv"] == pytest.approx(120, rel=1e-6)


def test_psrr_fails_without_the_common_run(tmp_path):
    f = np.logspace(3, 7, 81)
    psrr_run(tmp_path, f, {"vdda": 0.2 + 0 * f, "vddi": 10 + 0 * f, "vddd": 0.01 + 0 * f})
    with pytest.raises(DataError):
        psrr(tmp_path)


@pytest.mark.parametrize("corner_hz", [1e4, 1e6])
def test_psrr_takes_the_worst_frequency_at_either_end(tmp_path, capsys, corner_hz):
    f = np.logspace(3, 7, 81)
    # falling with frequency above a corner near 10 kHz, or rising towards one near 1 MHz
    vdda = 0.2 / (1 + f / corner_hz) if corner_hz < 1e5 else 0.2 * (f / corner_hz) / (1 + f / corner_hz)
    psrr_run(tmp_path, f, {"vdda": vdda, "vddi": 10 + 0 * f, "vddd": 0.01 + 0 * f, "common": 10 + 0 * f})
    psrr(tmp_path)
    figures = figures_of(capsys.readouterr().out)
    assert figures["vdda_ripple_uv"] == pytest.approx(100, rel=1e-3)


def test_psrr_fails_on_a_short_sweep(tmp_path):
    f = np.logspace(3, 5.5, 30)
    psrr_run(tmp_path, f, {pin: f * 0 + 1 for pin in ("vdda", "vddi", "vddd", "common")})
    with pytest.raises(MeasureError):
        psrr(tmp_path)


def test_psrr_fails_without_a_pin(tmp_path):
    f = np.logspace(3, 7, 81)
    psrr_run(tmp_path, f, {"vdda": f * 0 + 1, "vddi": f * 0 + 1, "common": f * 0 + 1})
    with pytest.raises(DataError):
        psrr(tmp_path)


# range switch

def switch_run(folder, up_mv, down_mv, tail_mv=0.0, tau=2e-6):
    """tsel up at 10 us and down at 50 us, each followed by an exponential excursion of out."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("No. of Data Rows : 10\n")
    (folder / "figures.txt").write_text("out_long_v = 1.2\nvddd_v = 1.2\nout_short_v = 1.2\n")
    t = np.linspace(0, 90e-6, 9001)
    select = np.where((t > 10e-6) & (t < 50e-6), 1.2, 0.0)
    out = np.full_like(t, 1.2)
    for start, size in ((10e-6, up_mv), (50e-6, down_mv)):
        after = t > start
        out[after] += size * 1e-3 * np.exp(-(t[after] - start) / tau) * (t[after] < start + 40e-6)
    out[t > 85e-6] += tail_mv * 1e-3
    write_columns(folder / "switch.txt", ["v(out)", "v(tsel)"], [t, out, select])
    return folder


@pytest.mark.parametrize("up_mv, down_mv", [(10.0, 4.0), (4.0, 10.0)])
def test_range_switch_takes_the_slower_change(tmp_path, capsys, up_mv, down_mv):
    range_switch(switch_run(tmp_path / "run", up_mv, down_mv))
    figures = figures_of(capsys.readouterr().out)
    # 10 mV decaying with 2 us crosses 5 mV after 2 ln 2 us; 4 mV never leaves the band
    assert figures["settle_us"] == pytest.approx(2 * math.log(2), abs=0.02)
    slow, quick = ("settle_short_us", "settle_long_us") if up_mv > down_mv else ("settle_long_us", "settle_short_us")
    assert figures[slow] == pytest.approx(2 * math.log(2), abs=0.02)
    assert figures[quick] == 0
    assert figures["excursion_mv"] == pytest.approx(10, rel=1e-2)


def test_range_switch_fails_on_an_unsettled_record(tmp_path):
    with pytest.raises(MeasureError):
        range_switch(switch_run(tmp_path / "run", 10.0, 4.0, tail_mv=1.0))


def test_range_switch_fails_without_its_record(tmp_path):
    folder = switch_run(tmp_path / "run", 10.0, 4.0)
    (folder / "switch.txt").unlink()
    with pytest.raises(DataError):
        range_switch(folder)


# recovery

def test_recovery_time_of_an_exponential_return(tmp_path, capsys):
    t = np.arange(0, 150e-6, 10e-9)
    voltage, current = injection(t, [(5e-6, 100e-15)])
    tail = np.where(t > 5e-6, 0.5 * np.exp(-np.clip(t - 5e-6, 0, None) / 8e-6), 0.0)
    write_columns(tmp_path / "recovery.txt", ["v(out)", "v(pre_out)", "i(vsense)", "v(pulse)"],
                  [t, 1.0 + tail, t * 0, current, voltage])
    recovery(tmp_path)
    figures = figures_of(capsys.readouterr().out)
    edge = 5e-6 + 10e-9
    expected = 5e-6 + 8e-6 * math.log(0.5 / 5e-3) - edge
    assert figures["recovery_us"] == pytest.approx(expected * 1e6, abs=0.05)
    assert figures["charge_fc"] == pytest.approx(100, rel=1e-2)


def test_recovery_fails_when_the_record_ends_unsettled(tmp_path):
    t = np.arange(0, 40e-6, 10e-9)
    voltage, current = injection(t, [(5e-6, 100e-15)])
    tail = np.where(t > 5e-6, 0.5 * np.exp(-np.clip(t - 5e-6, 0, None) / 8e-6), 0.0)
    write_columns(tmp_path / "recovery.txt", ["v(out)", "v(pre_out)", "i(vsense)", "v(pulse)"],
                  [t, 1.0 + tail, t * 0, current, voltage])
    with pytest.raises(MeasureError):
        recovery(tmp_path)


# the datasheet script's reading of signoff's output

def test_figure_lines_take_numbers_only():
    text = "tau_us = 120.5\nnoise share x: 3 e-\npost decay: failed\nstep_mv = nan?\n"
    assert datasheet.figure_lines(text) == {"tau_us": 120.5}


def test_netlist_words_need_every_drawn_block_extracted():
    line = "Not a sign-off. Schematic of supply_mon; runs in build/x/spec"
    assert datasheet.netlist_words(datasheet.schematic_cells(line)) == "five blocks extracted, supply_mon schematic"
    for block in ("csa_core", "shaper", "bias_dist", "reset_sw", "level_shift"):
        with pytest.raises(datasheet.RunError):
            datasheet.netlist_words(datasheet.schematic_cells(line.replace("supply_mon", f"supply_mon and {block}")))
    with pytest.raises(datasheet.RunError):
        datasheet.schematic_cells("no closing line")
    with pytest.raises(datasheet.RunError):
        datasheet.schematic_cells("Schematic of level_shift, bias_dist and 3 more; runs in build/x/spec")


def test_variant_folders_follow_the_sweep():
    folders = datasheet.variant_folders("inl", "inl", ["typ", "slow_cold"], "ileak=1p,100p")
    assert [folder.name for _, _, folder in folders] == [
        "typ_ileak_1p", "typ_ileak_100p", "slow_cold_ileak_1p", "slow_cold_ileak_100p"]
    assert datasheet.variant_folders("pulse", "channel", ["typ"], None)[0][2].name == "typ"


def test_noise_groups_add_copies_of_a_device_in_quadrature(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt shaper a b\nX0 a b a a sg13_hv_pmos w=9u l=9u\n.ends\n"
        ".subckt csa_core in out\n"
        "X0 fold in vdda vdda sg13_hv_pmos ad=1p w=11u l=0.6u\n"
        "X1 vdda in fold vdda sg13_hv_pmos ad=1p w=11u l=0.6u\n"
        "X2 in vfp tap vdda sg13_hv_pmos w=0.3u l=2u\n"
        ".ends\n"
    )
    (tmp_path / "noise_parts.txt").write_text(
        "onoise_total = 1e-5\n"
        "onoise_total_n.xch.xcore.x0.nsg13_hv_pmos_white = 3e-6\n"
        "onoise_total_n.xch.xcore.x1.nsg13_hv_pmos_white = 4e-6\n"
        "onoise_total_n.xch.xcore.x2.nsg13_hv_pmos_white = 2e-6\n"
        "onoise_total_dshot = 1e-6\n"
    )
    groups = datasheet.noise_groups(tmp_path, 1e-6)
    assert groups == pytest.approx({
        "csa_core gate in, fold/vdda (hv_pmos 11u/0.6u) x2": 5.0,
        "csa_core gate vfp, in/tap (hv_pmos 0.3u/2u)": 2.0,
        "dshot": 1.0,
    })
