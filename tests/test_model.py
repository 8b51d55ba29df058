import math

import numpy as np
import pytest

from metsdd import model
from metsdd.measure import ELECTRON, MeasureError
from metsdd.spicedata import DataError

F = np.logspace(1, 8, 141)
S = 2j * np.pi * F


def test_open_loop_fit_recovers_gain_and_poles():
    truth = [4000.0, 2 * np.pi * 30e3, 2 * np.pi * 150e6]
    fitted, worst = model.fit_open_loop(F, model.open_loop_gain(truth, S))
    assert fitted["a0"] == pytest.approx(4000, rel=1e-3)
    assert fitted["f1"] == pytest.approx(30e3, rel=1e-3)
    assert fitted["f2"] == pytest.approx(150e6, rel=1e-2)
    assert worst < 1e-3


def test_open_loop_fit_needs_a_falling_gain():
    with pytest.raises(MeasureError):
        model.fit_open_loop(F, np.full(F.shape, 100.0 + 0j))


def test_feedback_fit_recovers_cf_and_input_capacitance():
    amplifier = {"a0": 4000.0, "f1": 30e3, "f2": 150e6}
    gain = model.open_loop_gain([4000.0, 2 * np.pi * 30e3, 2 * np.pi * 150e6], S)
    g_f = 1 / 8e9
    data = model.closed_loop_transimpedance(15e-15, 470e-15, g_f, gain, S)
    cf, c_other, worst = model.fit_feedback(F, data, amplifier, g_f)
    assert cf == pytest.approx(15e-15, rel=1e-3)
    assert c_other == pytest.approx(470e-15, rel=1e-2)
    assert worst < 1e-3


def test_feedback_fit_sees_a_doubled_cf():
    amplifier = {"a0": 4000.0, "f1": 30e3, "f2": 150e6}
    gain = model.open_loop_gain([4000.0, 2 * np.pi * 30e3, 2 * np.pi * 150e6], S)
    data = model.closed_loop_transimpedance(30e-15, 470e-15, 1 / 8e9, gain, S)
    cf, _, _ = model.fit_feedback(F, data, amplifier, 1 / 8e9)
    assert cf == pytest.approx(30e-15, rel=1e-3)


def test_shaper_fit_recovers_gain_and_time_constants():
    truth = [2.0, 0.84e-6, 0.80e-6, 2 * np.pi * 2.7e6, 2 * np.pi * 5.5e6]
    fitted, worst = model.fit_shaper(F, model.shaper_transfer(truth, S))
    assert fitted["gain"] == pytest.approx(2.0, rel=1e-3)
    assert sorted([fitted["tau_1"], fitted["tau_2"]]) == pytest.approx([0.80e-6, 0.84e-6], rel=1e-2)
    assert fitted["f_gbw"] == pytest.approx(2.7e6, rel=1e-2)
    assert worst < 1e-2


def test_shaper_fit_of_an_inverted_transfer_is_poor():
    truth = [2.0, 0.84e-6, 0.84e-6, 2 * np.pi * 2.7e6, 2 * np.pi * 5.5e6]
    _, worst = model.fit_shaper(F, -model.shaper_transfer(truth, S))
    assert worst > 1


def test_capacitance_of_a_known_admittance():
    admittance = 1e-9 + S * 220e-15
    assert model.capacitance(F, admittance) == pytest.approx(220e-15, rel=1e-9)
    with pytest.raises(MeasureError):
        model.capacitance(F, -admittance)


def test_series_noise_fit_recovers_white_and_flicker():
    c_all = 480e-15
    parallel = model.parallel_density(10e-12, 6e-12)
    assert parallel == pytest.approx(2 * ELECTRON * 32e-12)
    white, flicker = 16e-18, 4e-12
    density = np.sqrt(parallel + (2 * np.pi * F * c_all) ** 2 * (white + flicker / F))
    fitted_white, fitted_flicker, worst = model.fit_series_noise(F, density, c_all, parallel)
    assert fitted_white == pytest.approx(white, rel=1e-3)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-3)
    assert worst < 1e-3


def test_series_noise_fit_fails_without_series_noise():
    density = np.full(F.shape, 3e-15)
    with pytest.raises(MeasureError):
        model.fit_series_noise(F, density, 480e-15, (3e-15) ** 2)


def test_model_card_reads_back(tmp_path):
    params = {key: 1.0 + index for index, key in enumerate(model.MODEL_KEYS)}
    path = tmp_path / "model.inc"
    path.write_text(model.model_card(params) + "\n")
    assert model.read_model_card(path) == pytest.approx(params)
    card = model.model_card(params, name="point", tau_1=7.5, preamp=0)
    assert "tau_1=7.5 " in card and card.endswith("preamp=0") and card.startswith(".model point metsdd")


def test_model_card_missing_or_garbled(tmp_path):
    with pytest.raises(DataError):
        model.read_model_card(tmp_path / "none.inc")
    path = tmp_path / "model.inc"
    path.write_text(".model channel_model metsdd cf=1e-14 a0=x\n")
    with pytest.raises(DataError):
        model.read_model_card(path)
    path.write_text(".model channel_model metsdd cf=1e-14\n")
    with pytest.raises(DataError):
        model.read_model_card(path)


def test_log_check_fails_on_fallback_and_errors():
    model.check_log("deck", "Doing analysis at TEMP = 27\nNo. of Data Rows : 10\n")
    for text in ("Transient op started\n", "Error: no such vector x\n", "noise simulation(s) aborted\n"):
        with pytest.raises(model.SimulationError):
            model.check_log("deck", text)


def test_table_fails_on_a_missing_run(tmp_path):
    with pytest.raises(DataError):
        model.table([tmp_path])
    log = tmp_path / "spec" / "model" / "typ" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("peak_err_pct = 0.5\n")
    with pytest.raises(DataError):
        model.table([tmp_path])
    log.write_text("".join(f"{name} = {index + 1}\n" for index, (name, _) in enumerate(model.TABLE)))
    assert "| typ | 1 | 2 |" in model.table([tmp_path])
    short = tmp_path / "spec" / "model" / "typ_tsel_1" / "command.log"
    short.parent.mkdir()
    short.write_text("peak_err_pct = 0.5\n")
    with pytest.raises(DataError):
        model.table([tmp_path])
    short.write_text("".join(f"{name} = {index + 3}\n" for index, (name, _) in enumerate(model.TABLE)))
    text = model.table([tmp_path])
    assert "| typ | 1 | 2 |" in text and "| typ_tsel_1 | 3 | 4 |" in text


def test_compose_puts_the_title_first(tmp_path):
    text = model.compose("model_pulse.sp", ["/x/header.spice"], "* extra")
    lines = text.splitlines()
    assert lines[0].startswith("* metsdd model")
    assert lines[1] == ".include /x/header.spice" and lines[2] == "* extra"
    assert lines[-1] == ".end"


def test_peak_error_per_delivered_charge():
    assert model.peak_error_pct(1e-15, 45e-3, 1e-15, 46e-3) == pytest.approx(100 / 45)
    assert model.peak_error_pct(1e-15, 45e-3, 1e-15, 44e-3) == pytest.approx(100 / 45)
    assert model.peak_error_pct(1e-15, 45e-3, 2e-15, 90e-3) == pytest.approx(0)
    assert model.peak_error_pct(1e-15, 45e-3, 1e-15, 90e-3) == pytest.approx(100)
    with pytest.raises(MeasureError):
        model.peak_error_pct(1e-15, 0.0, 1e-15, 45e-3)
    with pytest.raises(MeasureError):
        model.peak_error_pct(1e-15, 45e-3, float("nan"), 45e-3)
