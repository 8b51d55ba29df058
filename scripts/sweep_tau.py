"""ENC against peaking time at typ and slow_hot, with the channel's two ranges on the transistors;
writes doc/sweep_tau.rst and doc/sweep_tau.png."""

import datetime
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from metsdd.measure import MeasureError, delivered_charge  # noqa: E402
from metsdd.model import SimulationError, compose, fit_at_corner, model_card, run_deck  # noqa: E402
from metsdd.post import injection_edge  # noqa: E402
from metsdd.records import enc_at_peak  # noqa: E402
from metsdd.spicedata import DataError, read_columns, read_figures  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from report import command_line, write_with_misses  # noqa: E402

CORNERS = ["typ", "slow_hot"]
PEAKING_US = [0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0]
LIMIT_E = 60
T_INJECT = 4e-6
MODEL_CHARGE = 1e-15
NOISE = "dec 20 10 100meg"
RANGES = {0: "1 us range", 1: "0.5 us range"}


def shaper_cards(params, scales, preamp):
    """One model card for each peaking time, the shaper's time constants scaled from the fit."""
    cards = []
    for index, scale in enumerate(scales):
        changes = {"tau_1": params["tau_1"] * scale, "tau_2": params["tau_2"] * scale}
        if not preamp:
            changes.update(preamp=0, ileak=0.0)
        cards.append(model_card(params, name=f"point_{index}", **changes))
    return cards


def noise_commands(outputs, source):
    """One .noise for each output; the k-th analysis of a deck writes its spectrum to plot noise(2k+1)."""
    lines = []
    for index, node in enumerate(outputs):
        lines += [f"noise v({node}) {source} {NOISE}", f"setplot noise{2 * index + 1}",
                  f"wrdata noise_{index}.txt onoise_spectrum"]
    return lines


def core_deck(folder, params, scales):
    header, netlist = folder / "header.spice", folder / "cells.spice"
    lines = shaper_cards(params, scales, preamp=False)
    outputs = [f"shaped_{index}" for index in range(len(PEAKING_US))]
    lines += [f"Nshaper_{index} 0 pre_out {node} point_{index}" for index, node in enumerate(outputs)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "alter vpulse acmag = 1"]
    lines += noise_commands(outputs, "vpulse")
    lines += ["alter vpulse acmag = 0", "tran 5n 16u 0 5n",
              "wrdata pulse.txt i(vsense) v(pulse) " + " ".join(f"v({node})" for node in outputs), ".endc"]
    return compose("sweep_core.sp", [header, netlist], "\n".join(lines))


def model_deck(params, scales):
    lines = shaper_cards(params, scales, preamp=True)
    amplitude = 2 * MODEL_CHARGE / 40e-9
    outputs = []
    for index in range(len(PEAKING_US)):
        lines += [f"Nmodel_{index} in_{index} pre_{index} out_{index} point_{index}",
                  f"Iinject_{index} in_{index} 0 dc 0 ac 1 pwl(0 0 {T_INJECT:g} 0 {T_INJECT + 20e-9:g} "
                  f"{amplitude:g} {T_INJECT + 40e-9:g} 0)"]
        outputs.append(f"out_{index}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, node in enumerate(outputs):
        lines += [f"noise v({node}) iinject_{index} {NOISE}", f"setplot noise{2 * index + 1}",
                  f"wrdata noise_{index}.txt onoise_spectrum"]
    lines += ["tran 5n 16u 0 5n", "wrdata pulse.txt " + " ".join(f"v({node})" for node in outputs), ".endc"]
    return compose("sweep_model.sp", [], "\n".join(lines))


def read_points(folder, outputs, t_edge=None, charge=None):
    pulse = read_columns(folder / "pulse.txt", [f"v({node})" for node in outputs] +
                         ([] if charge is not None else ["i(vsense)", "v(pulse)"]))
    t = pulse["scale"]
    if charge is None:
        t_edge = injection_edge(t, pulse["v(pulse)"])
        charge = -delivered_charge(t, pulse["i(vsense)"], t_start=t_edge - 100e-9)
    points = []
    for index, node in enumerate(outputs):
        noise = read_columns(folder / f"noise_{index}.txt", ["onoise_spectrum"])
        points.append(enc_at_peak(noise["scale"], noise["onoise_spectrum"], t, pulse[f"v({node})"],
                                  t_edge, charge))
    return points, charge


def run_model(folder, params, scales):
    folder.mkdir(exist_ok=True)
    run_deck(folder, "sweep_model", model_deck(params, scales), init=folder.parent)
    points, _ = read_points(folder, [f"out_{index}" for index in range(len(scales))],
                            t_edge=T_INJECT + 20e-9, charge=MODEL_CHARGE)
    return points


def sweep(corner, base):
    folder, params, figures = fit_at_corner(corner, base)

    # The preamplifier's rise and the OTA do not scale with R1 C1, so a first pass on the model
    # alone maps the scale to the peaking time, and the scales are then set from that map.
    trial = [target / figures["model_tpeak_us"] for target in PEAKING_US]
    first = run_model(folder / "sweep_trial", params, trial)
    peaking = [point[1] * 1e6 for point in first]
    mapping = np.polyfit(peaking, trial, 2)
    scales = [float(np.polyval(mapping, target)) for target in PEAKING_US]

    core_folder = folder / "sweep_core"
    core_folder.mkdir(exist_ok=True)
    run_deck(core_folder, "sweep_core", core_deck(folder, params, scales), init=folder)
    core, charge = read_points(core_folder, [f"shaped_{index}" for index in range(len(scales))])
    alone = run_model(folder / "sweep_model", params, scales)
    ranges = channel_ranges(corner, base)
    return {"core": core, "model": alone, "charge": charge, "figures": figures, "ranges": ranges}


def channel_ranges(corner, base):
    """ENC and peaking time of the whole transistor channel in each range, from the enc bench."""
    out = base / f"ranges_{corner}"
    command = ["signoff", "sim", "-j", "1", "--out", str(out), "signoff/metsdd.toml", "enc", "--corner", corner,
               "--samples", "0", "--at", "tsel=" + ",".join(str(tsel) for tsel in RANGES)]
    print(" ".join(command), flush=True)
    log = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(log.stdout + log.stderr)
    if log.returncode != 0:
        raise SimulationError(f"the enc bench failed at {corner}; see {out / 'sim.log'}")
    points = {}
    for tsel in RANGES:
        figures = read_figures(out / "spec" / "enc" / f"{corner}_tsel_{tsel:.1f}" / "post.log")
        points[tsel] = (figures["enc_e"], figures["tpeak_us"] * 1e-6)
    return points


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    styles = {"typ": "tab:blue", "slow_hot": "tab:red"}
    for corner, result in results.items():
        for key, marker, label in (("core", "o-", "core + model shaper"), ("model", "s--", "model")):
            tp = np.array([point[1] * 1e6 for point in result[key]])
            enc = np.array([point[0] for point in result[key]])
            axes.plot(tp, enc, marker, color=styles[corner], label=f"{corner}, {label}", markersize=4)
            miss = enc > LIMIT_E
            axes.plot(tp[miss], enc[miss], "x", color="black", markersize=9)
        for tsel, (enc, tp) in result["ranges"].items():
            axes.plot(tp * 1e6, enc, "D", color=styles[corner], markersize=7, markerfacecolor="none",
                      label=f"{corner}, channel, {RANGES[tsel]}")
    axes.axhline(LIMIT_E, color="gray", linestyle=":", label=f"specification, {LIMIT_E} e-")
    axes.set_xlabel("peaking time (us)")
    axes.set_ylabel("ENC (e- rms)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def write_doc(results, path, command):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "ENC against peaking time",
        "========================",
        "",
        "ENC is the rms output noise from 10 Hz to 100 MHz over the shaper peak for one delivered",
        "electron, at 10 pA and with the 200 fF anode. At each corner the model bench first fits the",
        "behavioural model, and its shaper is then set to each peaking time by scaling R1 C1 and R2 C2",
        "together, with the OTA left as fitted. Because the preamplifier's rise and the OTA do not scale,",
        "a first pass on the model alone maps the scale to the peaking time.",
        "",
        "Two ENC columns are given for each corner. The first is ngspice .noise at pre_out of the",
        "transistor channel (the five drawn blocks extracted from their layouts, supply_mon schematic) through",
        "the model's shaper, over the peak of a 1 fC transient through the bench's injection capacitor.",
        "The second is the behavioural model alone, with its fitted noise densities and an ideal 1 fC",
        "pulse. Neither includes the noise of the shaper itself, which the enc bench does include, so",
        "the enc figure at 1 us lies above both. The peaking time is the one measured on the first",
        "column; the model alone peaks within 0.02 us of it.",
        "",
        "The channel's own two ranges (tsel = 0 and 1) are the enc bench on the whole transistor",
        "channel, its shaper and switches included, at 10 pA. They are the open diamonds of the plot",
        "and the second table.",
        "",
        f"Made by ``{command}`` (``scripts/sweep_tau.py``, which also wrote this file and",
        f"``sweep_tau.png``) on {stamp}. Points above the specification's {LIMIT_E} e- are misses.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Target (us)",
    ]
    for corner in results:
        lines += [f"     - {corner}: peaking (us)", f"     - {corner}: core and model shaper (e-)",
                  f"     - {corner}: model alone (e-)"]
    misses = []
    for index, target in enumerate(PEAKING_US):
        lines.append(f"   * - {target:g}")
        for corner, result in results.items():
            core, alone = result["core"][index], result["model"][index]
            lines += [f"     - {core[1] * 1e6:.3f}", f"     - {core[0]:.1f}", f"     - {alone[0]:.1f}"]
            for label, point in (("core and model shaper", core), ("model alone", alone)):
                if point[0] > LIMIT_E:
                    misses.append(f"{corner}, {target:g} us ({label}): {point[0]:.1f} e-")
            if abs(alone[1] - core[1]) > 0.02e-6:
                misses.append(f"{corner}, {target:g} us: the model alone peaks at {alone[1] * 1e6:.3f} us")
    lines += ["", "The whole channel in its two ranges (enc bench, transistors):", "", ".. list-table::",
              "   :header-rows: 1", "", "   * - Corner", "     - Range", "     - Peaking (us)", "     - ENC (e-)"]
    for corner, result in results.items():
        for tsel, (enc, tp) in result["ranges"].items():
            lines += [f"   * - {corner}", f"     - {RANGES[tsel]}", f"     - {tp * 1e6:.3f}", f"     - {enc:.1f}"]
            if enc > LIMIT_E:
                misses.append(f"{corner}, {RANGES[tsel]} (channel): {enc:.1f} e-")
    lines += ["", ".. image:: sweep_tau.png", ""]
    write_with_misses(path, lines, misses)
    return misses


def main(argv):
    base = ROOT / (argv[1] if len(argv) > 1 else "build/sweep_tau")
    results = {}
    try:
        for corner in CORNERS:
            results[corner] = sweep(corner, base)
    except (SimulationError, MeasureError, DataError, KeyError) as error:
        print(f"sweep_tau: {error}", file=sys.stderr)
        return 1
    plot(results, ROOT / "doc" / "sweep_tau.png")
    command = command_line(argv, "make sweep-tau", "scripts/sweep_tau.py")
    misses = write_doc(results, ROOT / "doc" / "sweep_tau.rst", command)
    print("\n".join(misses) if misses else "sweep_tau: every point within the specification")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
