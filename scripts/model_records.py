"""INL against leakage and shaper baseline against count rate, on the model fitted at each corner.

Writes doc/model_records.rst, doc/model_records_inl.png and doc/model_records_baseline.png.
"""

import datetime
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from metsdd.measure import MeasureError, inl_percent, pulse_peak  # noqa: E402
from metsdd.model import SimulationError, compose, fit_at_corner, model_card, run_deck  # noqa: E402
from metsdd.post import INL_GAIN_RANGE_MV_FC  # noqa: E402
from metsdd.records import baseline_shift  # noqa: E402
from metsdd.spicedata import DataError, read_columns, read_figures  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from report import command_line, write_with_misses  # noqa: E402

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
LEAKAGES_PA = [1, 3, 10, 30, 100]
CHARGES_FC = [0.2 * (index + 1) for index in range(9)]
RATES_KHZ = [1, 2, 5, 10, 20, 50, 100, 200]
INL_LIMIT_PCT = 0.5
T_INJECT = 2e-6
EDGE = 20e-9
RATE_TOP = 1e-9
SETTLE = 1.5e-3
LEAST_PULSES = 12
FAILURES = (SimulationError, MeasureError, DataError, KeyError)


def triangle(charge):
    """Peak of a triangular current pulse with EDGE rise and fall that carries the charge."""
    return charge / EDGE


def inl_deck(params, leakage):
    lines = [model_card(params, ileak=leakage)]
    for index, charge in enumerate(CHARGES_FC):
        peak = triangle(charge * 1e-15)
        lines += [f"Nmodel_{index} in_{index} pre_{index} out_{index} channel_model",
                  f"Iinject_{index} in_{index} 0 pwl(0 0 {T_INJECT:g} 0 {T_INJECT + EDGE:g} {peak:g} "
                  f"{T_INJECT + 2 * EDGE:g} 0)"]
    outputs = " ".join(f"v(out_{index})" for index in range(len(CHARGES_FC)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 5n 8u 0 5n",
              f"wrdata peaks.txt {outputs}", ".endc"]
    return compose("records.sp", [], "\n".join(lines))


def inl_point(folder, params, leakage):
    run_deck(folder, "inl", inl_deck(params, leakage), init=folder.parent)
    names = [f"v(out_{index})" for index in range(len(CHARGES_FC))]
    data = read_columns(folder / "peaks.txt", names)
    peaks = [pulse_peak(data["scale"], data[name], T_INJECT + EDGE, polarity=-1)[0] * 1e3 for name in names]
    return inl_percent(CHARGES_FC, peaks, gain_range=INL_GAIN_RANGE_MV_FC), peaks


def rate_deck(params, rate, count):
    period = 1.0 / rate
    # A 1 ps top stopped the transient at slow_cold and a zero top gave no pulses, so each pulse has a
    # 1 ns top and its height is set for 1 fC over the trapezoid.
    peak = 1e-15 / (EDGE + RATE_TOP)
    stop = T_INJECT + count * period
    lines = [model_card(params),
             "Nmodel in pre_out out channel_model",
             f"Iinject in 0 pulse(0 {peak:g} {T_INJECT:g} {EDGE:g} {EDGE:g} {RATE_TOP:g} {period:g})",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 20n {stop:g} 0 20n", "wrdata rate.txt v(out)", "op", "let level = v(out)",
             'echo "out_quiet_v = $&level" > quiet.txt', ".endc"]
    return compose("records.sp", [], "\n".join(lines))


def rate_point(folder, params, rate):
    count = max(LEAST_PULSES, math.ceil(rate * SETTLE))
    run_deck(folder, "rate", rate_deck(params, rate, count), init=folder.parent)
    data = read_columns(folder / "rate.txt", ["v(out)"])
    quiet = read_figures(folder / "quiet.txt")["out_quiet_v"]
    times = T_INJECT + EDGE + np.arange(count) / rate
    shift, peak = baseline_shift(data["scale"], data["v(out)"], times, quiet)
    low, high = INL_GAIN_RANGE_MV_FC
    if not low <= peak * 1e3 <= high:
        raise MeasureError(f"the 1 fC pulses peak at {peak * 1e3:.3g} mV, outside {low:g} to {high:g} mV")
    return shift * 1e3, peak * 1e3


def records(corner, base):
    folder, params, _ = fit_at_corner(corner, base)
    inl, rates = {}, {}
    for leakage in LEAKAGES_PA:
        point = folder / f"inl_{leakage}p"
        point.mkdir(exist_ok=True)
        try:
            inl[leakage] = inl_point(point, params, leakage * 1e-12)[0]
        except FAILURES as error:
            inl[leakage] = f"failed: {error}"
    for rate in RATES_KHZ:
        point = folder / f"rate_{rate}k"
        point.mkdir(exist_ok=True)
        try:
            rates[rate] = rate_point(point, params, rate * 1e3)
        except FAILURES as error:
            rates[rate] = f"failed: {error}"
    return inl, rates


def plot_corners(series, path, xlabel, ylabel, limit=None):
    """One line of measured points for each corner against a log axis; failed points are left out."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner, values in series.items():
        points = [(x, value) for x, value in values.items() if not isinstance(value, str)]
        if points:
            axes.plot(*zip(*points), "o-", label=corner, markersize=4)
    if limit is not None:
        axes.axhline(limit, color="gray", linestyle=":", label="specification")
    axes.set_xscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def cell(value, form):
    return value if isinstance(value, str) else form.format(value)


def write_doc(results, path, command):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    corners = list(results)
    lines = [
        "Long records on the model",
        "=========================",
        "",
        "These records are too long for the transistor channel, so they run on the behavioural model",
        "alone. At each corner the model is fitted by the model bench from block simulations of the",
        "transistor channel (the five drawn blocks extracted from their layouts, supply_mon schematic) and then",
        "driven by ideal triangular current pulses with 20 ns edges. The model's only nonlinearity is",
        "Mf's exponential law, so the INL here is Mf's share and leaves out that of the follower and",
        "the shaper.",
        "",
        f"Made by ``{command}`` (``scripts/model_records.py``, which also wrote this file and its two",
        f"figures) on {stamp}. Every figure below comes from the model.",
        "",
        "INL against leakage",
        "-------------------",
        "",
        "INL is the largest distance of the shaper peaks for 0.2 to 1.8 fC from their best straight line,",
        f"in % of the largest peak. The specification allows {INL_LIMIT_PCT} %.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Leakage (pA)",
    ]
    lines += [f"     - {corner} (%)" for corner in corners]
    misses = []
    for leakage in LEAKAGES_PA:
        lines.append(f"   * - {leakage}")
        for corner in corners:
            value = results[corner][0][leakage]
            lines.append(f"     - {cell(value, '{:.3f}')}")
            if isinstance(value, str):
                misses.append(f"INL, {corner}, {leakage} pA: {value}")
            elif value > INL_LIMIT_PCT:
                misses.append(f"INL, {corner}, {leakage} pA: {value:.3f} %")
    measured = [(value, corner, leak) for corner in corners for leak, value in results[corner][0].items()
                if not isinstance(value, str)]
    if measured:
        value, corner, leak = max(measured)
        lines += ["", f"The largest INL is {value:.3f} % at {corner} and {leak} pA."]
    lines += ["", ".. image:: model_records_inl.png", ""]
    lines += [
        "Baseline against count rate",
        "---------------------------",
        "",
        "1 fC pulses at a fixed rate, at 10 pA, for at least 12 pulses and 1.5 ms. The shift is the",
        "shaper output just before each of the last five pulses less its level with no pulses, positive",
        "against the pulse's direction. The peak is the depth of those pulses below their own",
        "preceding level.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Rate (kHz)",
    ]
    lines += [f"     - {corner}: shift (mV), peak (mV)" for corner in corners]
    for rate in RATES_KHZ:
        lines.append(f"   * - {rate}")
        for corner in corners:
            value = results[corner][1][rate]
            if isinstance(value, str):
                lines.append(f"     - {value}")
                misses.append(f"baseline, {corner}, {rate} kHz: {value}")
            else:
                lines.append(f"     - {value[0]:.2f}, {value[1]:.2f}")
    measured = [(abs(value[0]), value[0], corner, rate) for corner in corners
                for rate, value in results[corner][1].items() if not isinstance(value, str)]
    if measured:
        _, value, corner, rate = max(measured)
        lines += ["", f"The largest shift is {value:.2f} mV at {corner} and {rate} kHz."]
    lines += ["", ".. image:: model_records_baseline.png", ""]
    write_with_misses(path, lines, misses, "Misses and failures")
    return misses


def main(argv):
    base = ROOT / (argv[1] if len(argv) > 1 else "build/model_records")
    results = {}
    for corner in CORNERS:
        try:
            results[corner] = records(corner, base)
        except FAILURES as error:
            failure = f"failed: {error}"
            results[corner] = ({leak: failure for leak in LEAKAGES_PA}, {rate: failure for rate in RATES_KHZ})
    plot_corners({corner: inl for corner, (inl, _) in results.items()},
                 ROOT / "doc" / "model_records_inl.png", "leakage (pA)", "INL to 1.8 fC (%)", INL_LIMIT_PCT)
    shifts = {corner: {rate: value if isinstance(value, str) else value[0] for rate, value in rates.items()}
              for corner, (_, rates) in results.items()}
    plot_corners(shifts, ROOT / "doc" / "model_records_baseline.png", "rate of 1 fC pulses (kHz)",
                 "baseline shift (mV)")
    command = command_line(argv, "make model-records", "scripts/model_records.py")
    misses = write_doc(results, ROOT / "doc" / "model_records.rst", command)
    print("\n".join(misses) if misses else "model_records: every record within the specification")
    return 1 if any(miss.split(": ", 1)[1].startswith("failed") for miss in misses) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
