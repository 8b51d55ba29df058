"""Runs the datasheet's simulations through benches/datasheet.toml and draws doc/datasheet_*.png."""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from metsdd.post import injection_edge, noise_contributors  # noqa: E402
from metsdd.spicedata import read_columns, read_complex, read_figures  # noqa: E402

CONFIG = "benches/datasheet.toml"
OUT = Path("build/datasheet")
DOC = Path("doc")
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
LEAKAGES = ["1p", "10p", "100p"]
DECAY_LEAKAGES = ["1p", "3p", "10p", "30p", "100p"]

# run name, bench, corners, sweep
RUNS = [
    ("pulse", "channel", CORNERS, None),
    ("pulse_fast", "channel", CORNERS, "tsel=1.0"),
    ("noise", "enc", ["typ", "slow_hot"], None),
    ("inl", "inl", ["typ", "slow_cold"], "ileak=" + ",".join(LEAKAGES)),
    ("decay", "decay_leakage", ["typ", "fast_cold"], "ileak=" + ",".join(DECAY_LEAKAGES)),
    ("wakeup", "wakeup_trace", ["typ", "slow_hot"], None),
    ("pileup", "pileup", ["typ", "slow_cold"], None),
    ("psrr", "psrr", CORNERS, None),
    ("recovery", "recovery", ["typ", "slow_cold"], None),
]


class RunError(RuntimeError):
    """A datasheet run that failed or left no figures."""


def figure_lines(text):
    """The 'name = number' lines of a log, as a dict."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def schematic_cells(text):
    """The cells that signoff sim says it simulated as schematics, from its closing line."""
    match = re.search(r"Schematic of (.*?); runs in", text)
    if not match:
        raise RunError("signoff sim named no netlists")
    cells = [cell.strip() for cell in re.split(r",| and ", match.group(1)) if cell.strip()]
    if any(cell.endswith(" more") for cell in cells):
        raise RunError("signoff sim named the schematic cells only in part")
    return cells


DRAWN = ("csa_core", "shaper", "bias_dist", "reset_sw", "level_shift")


def netlist_words(cells):
    schematic = [cell for cell in DRAWN if cell in cells]
    if schematic:
        raise RunError(f"{', '.join(schematic)} ran as a schematic, not extracted")
    return "five blocks extracted, supply_mon schematic"


def variant_folders(run, bench, corners, sweep):
    names = []
    for corner in corners:
        if sweep is None:
            names.append((corner, None, corner))
        else:
            parameter, values = sweep.split("=")
            for value in values.split(","):
                names.append((corner, value, f"{corner}_{parameter}_{value}"))
    return [(corner, value, OUT / run / "spec" / bench / folder) for corner, value, folder in names]


def simulate(run, bench, corners, sweep, jobs):
    command = ["signoff", "sim", "-j", str(jobs), "--samples", "0", "--out", str(OUT / run),
               "--corner", ",".join(corners), CONFIG, bench]
    if sweep:
        command += ["--at", sweep]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (OUT / run).mkdir(parents=True, exist_ok=True)
    (OUT / run / "sim.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return collect(run, bench, corners, sweep)


def collect(run, bench, corners, sweep):
    """Figures and netlist of a run from what its last simulation left in build/datasheet."""
    log = OUT / run / "sim.log"
    if not log.is_file():
        raise RunError(f"{run}: no {log}")
    command, _, output = log.read_text().partition("\n")
    variants = {}
    for corner, value, folder in variant_folders(run, bench, corners, sweep):
        post = folder / "post.log"
        figures = figure_lines(post.read_text()) if post.is_file() else {}
        if not figures:
            raise RunError(f"{run}: {folder} has no figures; see {log}")
        variants[(corner, value)] = (folder, figures)
    return {"command": command, "variants": variants, "netlist": netlist_words(schematic_cells(output))}


def footer(figure, run, info, corners):
    figure.text(0.01, 0.01, f"run {run} ({', '.join(corners)}); {info['netlist']}; scripts/datasheet.py",
                fontsize=6, color="0.3")


def save(figure, name):
    path = DOC / f"datasheet_{name}.png"
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def finish(figure, axes, name, run, info, corners, xlabel, ylabel, title, grid="major", bottom=0.04):
    """Labels one plot, adds its footer naming the run, and saves it as doc/datasheet_NAME.png."""
    axes.set_xlabel(xlabel)
    if ylabel:
        axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    if grid:
        axes.grid(alpha=0.3, which=grid)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    footer(figure, run, info, corners)
    return save(figure, name)


def plot_pulse(info, name="pulse", title="1 fC at 10 pA, shaper output"):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for (corner, _), (folder, figures) in info["variants"].items():
        data = read_columns(folder / "pulse.txt", ["v(out)", "v(pulse)"])
        t, out = data["scale"], data["v(out)"]
        start = injection_edge(t, data["v(pulse)"])
        base = np.interp(start - 0.1e-6, t, out)
        keep = (t > start - 0.5e-6) & (t < start + 4e-6)
        axes.plot((t[keep] - start) * 1e6, (out[keep] - base) * 1e3,
                  label=f"{corner}: {figures['gain_mv_fc']:.1f} mV/fC, {figures['tpeak_us']:.2f} us")
    return finish(figure, axes, name, name, info, CORNERS, "time after injection (us)",
                  "shaper output (mV)", title)


def extracted_devices(cells):
    """Terminals and size of each device of the extracted csa_core, by its lower-case instance name."""
    devices, inside = {}, False
    for line in Path(cells).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "csa_core"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside and fields and fields[0][0] in "Xx":
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            model = next(field for field in fields[1:] if "=" not in field and field.startswith(("sg13", "rhigh", "cap")))
            terminals = fields[1:4]
            devices[fields[0].lower()] = (model, terminals, sizes.get("w", ""), sizes.get("l", ""))
    return devices


def noise_groups(folder, peak_per_electron):
    """Noise shares in electrons, with the extracted core's parallel copies of a device added in quadrature."""
    devices = extracted_devices(folder / "cells.spice")
    groups = {}
    for name, electrons in noise_contributors(folder / "noise_parts.txt", peak_per_electron):
        key = name
        parts = name.split(".")
        if len(parts) == 4 and parts[2] == "xcore" and parts[3] in devices:
            # drain and source swap between the copies of one device in the extraction
            model, (drain, gate, source), width, length = devices[parts[3]]
            ends = "/".join(sorted([drain, source]))
            key = f"csa_core gate {gate}, {ends} ({model.replace('sg13_', '')} {width}/{length})"
        total, count = groups.get(key, (0.0, 0))
        groups[key] = (total + electrons**2, count + 1)
    return {(f"{key} x{count}" if count > 1 else key): total**0.5 for key, (total, count) in groups.items()}


def plot_noise(info):
    figure, axes = plt.subplots(figsize=(7, 3.8))
    corners = [corner for corner, _ in info["variants"]]
    shares = {}
    for (corner, _), (folder, figures) in info["variants"].items():
        shares[corner] = noise_groups(folder, figures["peak_uv_per_e"] * 1e-6)
    names = [name for name, _ in sorted(shares["typ"].items(), key=lambda item: -item[1])[:8]]
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        enc = info["variants"][(corner, None)][1]["enc_e"]
        axes.barh(np.arange(len(names)) + index * width, [shares[corner].get(name, 0) for name in names],
                  height=width, label=f"{corner} (ENC {enc:.1f} e-)")
    axes.set_yticks(np.arange(len(names)) + width * (len(corners) - 1) / 2)
    axes.set_yticklabels(names, fontsize=6)
    axes.invert_yaxis()
    return finish(figure, axes, "noise", "noise", info, corners,
                  "share of the output noise over the peak (e- rms)", None,
                  "Noise contributors at 10 pA, from .noise", grid=None)


def inl_points(folder):
    """Delivered charges (fC) and peaks (mV) of the INL bench's points, from its post output."""
    charges, peaks = [], []
    for line in (folder / "post.log").read_text().splitlines():
        match = re.match(r"point \d+: ([-\d.e+]+) fC delivered, peak ([-\d.e+]+) mV", line)
        if match:
            charges.append(float(match.group(1)))
            peaks.append(float(match.group(2)))
    if len(charges) < 3:
        raise RunError(f"{folder}: fewer than three INL points")
    return np.array(charges), np.array(peaks)


def plot_inl(info):
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    gains = {}
    for panel, corner in zip(panels, ["typ", "slow_cold"]):
        for value in LEAKAGES:
            folder, figures = info["variants"][(corner, value)]
            charges, peaks = inl_points(folder)
            slope, offset = np.polyfit(charges, peaks, 1)
            residual = (peaks - (slope * charges + offset)) / (slope * charges.max()) * 100
            panel.plot(charges, residual, marker="o", markersize=3,
                       label=f"{value}A: {figures['inl_pct']:.3f} %")
            one = int(np.argmin(np.abs(charges - 1.0)))
            gains[(corner, value)] = peaks[one] / charges[one]
        panel.set_title(corner, fontsize=9)
        panel.set_xlabel("delivered charge (fC)")
        panel.legend(fontsize=7)
        panel.grid(alpha=0.3)
    panels[0].set_ylabel("peak - best line (% of full scale)")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, "inl", info, ["typ", "slow_cold"])
    path = save(figure, "inl")

    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in ["typ", "slow_cold"]:
        currents = [float(value[:-1]) for value in LEAKAGES]
        axes.semilogx(currents, [gains[(corner, value)] for value in LEAKAGES], marker="o", label=corner)
    gain_path = finish(figure, axes, "gain_leakage", "inl", info, ["typ", "slow_cold"], "leakage (pA)",
                       "gain for 1 fC (mV/fC)", "Gain against leakage", grid="both", bottom=0.05)
    return path, gain_path, gains


def plot_decay(info):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    taus = {}
    for corner in ["typ", "fast_cold"]:
        currents, values = [], []
        for value in DECAY_LEAKAGES:
            figures = info["variants"][(corner, value)][1]
            currents.append(float(value[:-1]))
            values.append(figures["tau_us"])
            taus[(corner, value)] = figures["tau_us"]
        i0 = info["variants"][(corner, DECAY_LEAKAGES[0])][1]["i0_pa"]
        axes.loglog(currents, values, marker="o", label=f"{corner} (I0 {i0:.1f} pA)")
    axes.axhspan(30, 300, color="0.9", zorder=0)
    axes.set_yticks([10, 20, 50, 100, 200, 300])
    axes.set_xticks([1, 3, 10, 30, 100])
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    path = finish(figure, axes, "decay", "decay", info, ["typ", "fast_cold"], "leakage (pA)",
                  "decay constant (us)", "Decay after 1 fC against leakage (30 to 300 us shaded)",
                  grid="both", bottom=0.05)
    return path, taus


def plot_wakeup(info):
    corners = [corner for corner, _ in info["variants"]]
    figure, panels = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, height_ratios=[1, 2])
    for corner in corners:
        folder, figures = info["variants"][(corner, None)]
        data = read_columns(folder / "wake.txt", ["v(out)", "v(ready)", "v(pd)", "v(reset)"])
        start = read_figures(folder / "figures.txt")["t_start"]
        settled = read_figures(folder / "figures.txt")["out_settled_v"]
        t = (data["scale"] - start) * 1e6
        if corner == "typ":
            for name, offset in (("v(pd)", 3.0), ("v(reset)", 1.5), ("v(ready)", 0.0)):
                panels[0].plot(t, data[name] + offset, label=name[2:-1])
        panels[1].plot(t, (data["v(out)"] - settled) * 1e3,
                       label=f"{corner}: ready at {figures['ready_us']:.1f} us, "
                             f"{figures['after_ready_mv']:.2f} mV after")
    panels[0].set_ylabel("logic (V, offset)", fontsize=8)
    panels[0].legend(fontsize=7, ncol=3)
    panels[1].axhspan(-5, 5, color="0.9", zorder=0)
    panels[1].set_ylim(-50, 50)
    panels[1].set_ylabel("out - settled (mV)")
    panels[1].set_xlabel("time after pd falls (us)")
    panels[1].legend(fontsize=7)
    panels[0].set_title("Wake-up at 100 pA, sequencer in d_cosim", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, "wakeup", info, corners)
    return save(figure, "wakeup")


def plot_pileup(info):
    corners = [corner for corner, _ in info["variants"]]
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in corners:
        folder, figures = info["variants"][(corner, None)]
        both = read_columns(folder / "pulse_both.txt", ["v(out)"])
        small = read_columns(folder / "pulse_small.txt", ["v(out)"])
        line, = axes.plot(both["scale"] * 1e6, (both["v(out)"] - both["v(out)"][0]) * 1e3,
                          label=f"{corner}: 20 fC then 1 fC, ratio {figures['gain_ratio']:.3f}")
        axes.plot(small["scale"] * 1e6, (small["v(out)"] - small["v(out)"][0]) * 1e3, "--",
                  color=line.get_color(), label=f"{corner}: lone 1 fC")
    return finish(figure, axes, "pileup", "pileup", info, corners, "time (us)", "shaper output (mV)",
                  "1 fC 5 us after 20 fC, at 10 pA")


def plot_psrr(info):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for (corner, _), (folder, _) in info["variants"].items():
        for pin, style in (("vdda", "-"), ("vddi", "--")):
            data = read_complex(folder / f"psrr_{pin}.txt", ["out_gain"])
            axes.semilogx(data["scale"], 20 * np.log10(np.abs(data["out_gain"])), style, label=f"{corner}, {pin}")
    for frequency in (1e4, 1e5, 1e6):
        axes.axvline(frequency, color="0.7", linewidth=0.8)
    return finish(figure, axes, "psrr", "psrr", info, CORNERS, "frequency (Hz)", "out / supply (dB)",
                  "From vdda (solid) and vddi (dashed) to the shaper output, awake at 10 pA (AC)", grid="both")


def plot_recovery(info):
    corners = [corner for corner, _ in info["variants"]]
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for corner in corners:
        folder, figures = info["variants"][(corner, None)]
        data = read_columns(folder / "recovery.txt", ["v(out)"])
        t, out = data["scale"], data["v(out)"]
        base = np.mean(out[(t > 3e-6) & (t < 4.9e-6)])
        axes.plot((t - 5e-6) * 1e6, (out - base) * 1e3,
                  label=f"{corner}: within 5 mV after {figures['recovery_us']:.1f} us")
    axes.axhspan(-5, 5, color="0.85", zorder=0)
    axes.set_ylim(-60, 60)
    return finish(figure, axes, "recovery", "recovery", info, corners, "time after 100 fC (us)",
                  "out - baseline (mV)", "Recovery after 100 fC at 10 pA (the pulse itself is clipped)")


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write_doc(infos, figures, results):
    lines = [
        "Datasheet runs",
        "==============",
        "",
        "These are the runs behind the datasheet's curves, made outside CI by ``make datasheet``",
        "(``scripts/datasheet.py``, which also wrote this file and the figures). Each is one",
        "``signoff sim`` of a bench listed in ``benches/datasheet.toml`` into ``build/datasheet/RUN``,",
        "with the five drawn blocks extracted from their layouts and supply_mon schematic, as signoff reported",
        "for each run. Nothing is taken from the model. Most of the curves show behaviour that the",
        "specification does not bound, so they carry no limit. The decay tails below 5 pA ran with",
        "abstol=1e-10, because the operating point at 1e-15 fails there.",
        "",
        "A few figures need their definition. The pile-up gain is the 1 fC response taken as the",
        "difference between the runs with and without it after 20 fC, over a lone 1 fC, each per",
        "delivered charge. The recovery time after 100 fC runs from the injection to the last time the",
        "shaper output lies more than 5 mV from its level before the pulse, and the record must end",
        "within 2.5 mV of that level. The supply figure is the small-signal gain from vdda to out (a",
        "positive figure in dB means the ripple is amplified). The INL figure shows each peak's distance",
        "from the best straight line as a fraction of the fitted peak at the largest charge.",
        "",
        "Results",
        "-------",
        "",
    ]
    lines += table(["Quantity", "Corner", "Value"], results)
    lines += ["Figures and their runs", "----------------------", ""]
    rows = []
    for path, run in figures:
        info = infos[run]
        corners = sorted({corner for corner, _ in info["variants"]}, key=CORNERS.index)
        rows.append([f"``{path.name}``", run, ", ".join(corners), info["netlist"], f"``{info['command']}``"])
    lines += table(["Figure", "Run", "Corners", "Netlist", "Command"], rows)
    (DOC / "datasheet_runs.rst").write_text("\n".join(lines))


def main(jobs, only=None):
    infos = {}
    for run, bench, corners, sweep in RUNS:
        if only is None or run in only:
            infos[run] = simulate(run, bench, corners, sweep, jobs)
        else:
            infos[run] = collect(run, bench, corners, sweep)

    figures = [(plot_pulse(infos["pulse"]), "pulse"),
               (plot_pulse(infos["pulse_fast"], "pulse_fast", "1 fC at 10 pA, shaper output, 0.5 us range (tsel = 1)"),
                "pulse_fast"),
               (plot_noise(infos["noise"]), "noise")]
    inl_path, gain_path, gains = plot_inl(infos["inl"])
    figures += [(inl_path, "inl"), (gain_path, "inl")]
    decay_path, taus = plot_decay(infos["decay"])
    figures += [(decay_path, "decay"), (plot_wakeup(infos["wakeup"]), "wakeup"),
                (plot_pileup(infos["pileup"]), "pileup"), (plot_psrr(infos["psrr"]), "psrr"),
                (plot_recovery(infos["recovery"]), "recovery")]

    results = []
    for (corner, _), (_, values) in infos["pulse"]["variants"].items():
        results.append(["Gain for 1 fC at 10 pA", corner, f"{values['gain_mv_fc']:.2f} mV/fC"])
    for (corner, _), (_, values) in infos["pulse_fast"]["variants"].items():
        results.append(["Gain and peaking time for 1 fC at 10 pA, 0.5 us range", corner,
                        f"{values['gain_mv_fc']:.2f} mV/fC, {values['tpeak_us']:.3f} us"])
    for (corner, value), gain in gains.items():
        results.append([f"Gain for 1 fC at {value[:-1]} pA", corner, f"{gain:.2f} mV/fC"])
    for (corner, _), (_, values) in infos["noise"]["variants"].items():
        results.append(["ENC at 10 pA (.noise)", corner, f"{values['enc_e']:.1f} e-"])
    for (corner, value), tau in taus.items():
        results.append([f"Decay constant at {value[:-1]} pA", corner, f"{tau:.1f} us"])
    for (corner, _), (_, values) in infos["wakeup"]["variants"].items():
        results.append(["Wake-up to within 5 mV at 100 pA", corner, f"{values['wake_us']:.1f} us"])
    for (corner, _), (_, values) in infos["pileup"]["variants"].items():
        results.append(["Gain of 1 fC 5 us after 20 fC, over a lone 1 fC", corner,
                         f"{values['gain_ratio']:.3f}"])
    for (corner, _), (_, values) in infos["psrr"]["variants"].items():
        for pin in ("vdda", "vddi"):
            results.append([f"{pin} to out at 10 kHz, 100 kHz, 1 MHz", corner,
                            ", ".join(f"{values[f'{pin}_gain_{name}_db']:.1f}" for name in ("10khz", "100khz", "1mhz"))
                            + " dB"])
    for (corner, _), (_, values) in infos["recovery"]["variants"].items():
        results.append(["Back within 5 mV after 100 fC", corner, f"{values['recovery_us']:.1f} us"])
    write_doc(infos, figures, results)
    print(f"datasheet: {len(figures)} figures and doc/datasheet_runs.rst written")
    return 0


if __name__ == "__main__":
    # Runs named after the job count are simulated again, and the others are read from what their
    # last simulation left in build/datasheet. No names runs them all, and --plot none.
    names = set(sys.argv[2:])
    unknown = names - {run for run, _, _, _ in RUNS} - {"--plot"}
    if unknown:
        sys.exit(f"datasheet: no run {', '.join(sorted(unknown))}")
    try:
        sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 2, names - {"--plot"} if names else None))
    except RunError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
