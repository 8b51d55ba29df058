import math

import numpy as np
import pytest

from metsdd import post
from metsdd.measure import MeasureError
from metsdd.spicedata import DataError


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# the decay post: the fit takes the difference from the run with no injection

def decay_run(folder, tau=100e-6, drift=0.2e-3, i0=10e-12, n_ut=0.13, cf=15e-15, stop=1e-3, reference_stop=1e-3):
    folder.mkdir(parents=True, exist_ok=True)
    leakages = [10e-12, 30e-12, 100e-12]
    levels = [2.4 + n_ut * math.log1p(leak / i0) for leak in leakages]
    lines = ["sweep_points = 19"] + [f"leak_{k}_a = {leak}\npre_out_{k}_v = {level}"
                                     for k, (leak, level) in enumerate(zip(leakages, levels))]
    lines += ["tail_leak_a = 1e-11", f"t_stop = {stop}"]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    t = np.concatenate([np.linspace(0, 20e-6, 201)[:-1], np.linspace(20e-6, 20.1e-6, 201)[:-1],
                        np.linspace(20.1e-6, stop, 4000)])
    charge = 1e-15
    step = charge / cf
    # a 20 ns edge carrying the whole charge, then a decay whose excess the fit sees
    ramp = np.clip((t - 20e-6) / 20e-9, 0, 1)
    current = np.where((t >= 20e-6) & (t < 20.02e-6), -charge / 20e-9, 0.0)
    wander = 2.4 + drift * t / stop
    tail = wander + step * ramp * np.exp(-np.clip(t - 20.02e-6, 0, None) / tau)
    rows = "\n".join(f"{a:.12e} {b:.12e} {c:.12e} {d:.12e}" for a, b, c, d in zip(t, tail, current, -0.1 * ramp))
    (folder / "tail.txt").write_text("time v(pre_out) i(vsense) v(pulse)\n" + rows + "\n")
    reference_t = t[t <= reference_stop]
    rows = "\n".join(f"{a:.12e} {b:.12e}" for a, b in zip(reference_t, wander[t <= reference_stop]))
    (folder / "reference.txt").write_text("time v(pre_out)\n" + rows + "\n")
    return folder


def test_decay_fits_the_constant_through_a_drift(tmp_path, capsys):
    post.decay(decay_run(tmp_path, drift=0.5e-3))
    figures = figures_of(capsys.readouterr().out)
    assert figures["tau_us"] == pytest.approx(100, rel=0.01)
    assert figures["i0_pa"] == pytest.approx(10, rel=1e-3)
    # Cf from the step, 15 fF, times 0.13 V / 20 pA; the sampled boxcar of current delivers 1.25 % less
    assert figures["tau_small_signal_us"] == pytest.approx(15e-15 * 0.13 / 20e-12 * 1e6, rel=0.02)
    assert figures["tau_error_pct"] == pytest.approx(100 * abs(figures["tau_us"] / figures["tau_small_signal_us"] - 1), abs=1e-3)
    assert 2 < figures["tau_error_pct"] < 6


def test_decay_fails_on_a_short_reference(tmp_path):
    with pytest.raises(MeasureError, match="reference record ends"):
        post.decay(decay_run(tmp_path, reference_stop=0.5e-3))


def test_decay_fails_without_the_reference(tmp_path):
    folder = decay_run(tmp_path)
    (folder / "reference.txt").unlink()
    with pytest.raises(DataError):
        post.decay(folder)
