"""Runs the wake-up at 1 pA at every corner, and at 1, 10 and 100 pA over mismatch with each sample's I0.

Writes doc/wakeup_low_leakage.rst. The records at 1 pA run about 1 ms, too long for CI.
"""

import re
import subprocess
import sys
from pathlib import Path

from report import finish

CONFIG = "benches/crossings.toml"
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
MISMATCH_CORNERS = ["typ", "slow_hot"]
SAMPLES = 8
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)(?:_ileak_(?P<leak>[0-9.]+p))?(?:_sample_(?P<sample>\d+))?$")


def simulate(out, arguments, jobs, bench):
    command = ["signoff", "sim", "-j", str(jobs), "--out", str(out), *arguments]
    print(" ".join(command), flush=True)
    log = subprocess.run(command, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(log.stdout + log.stderr)
    if not (out / "spec" / bench).is_dir():
        raise SystemExit(f"wakeup_low_leakage: no runs of {bench}; see {out / 'sim.log'}")
    return per_run(out, bench)


def per_run(out, bench):
    """Each run's figures from its post.log, or its failure, keyed by (corner, leakage, sample)."""
    runs = {}
    for folder in sorted((out / "spec" / bench).iterdir()):
        match = FOLDER.match(folder.name)
        if not match:
            continue
        key = (match["corner"], match["leak"] or "", match["sample"] or "")
        log = folder / "post.log"
        figures = {}
        if log.is_file():
            for line in log.read_text().splitlines():
                name, equals, value = line.partition(" = ")
                if equals:
                    figures[name.strip()] = value.strip()
        runs[key] = figures if figures else {"failed": f"no figures; see {folder}"}
    return runs


def main(jobs):
    root = Path("build/wakeup_low_leakage")
    corners = simulate(root / "corners", ["--samples", "0", "--corner", ",".join(CORNERS), "--at", "ileak=1p",
                                          CONFIG, "wakeup"], jobs, "wakeup")
    mismatch = simulate(root / "mismatch", ["--samples", str(SAMPLES), "--corner", ",".join(MISMATCH_CORNERS),
                                            "--at", "ileak=1p,10p,100p", CONFIG, "wakeup"], jobs, "wakeup")
    currents = simulate(root / "i0", ["--samples", str(SAMPLES), "--corner", ",".join(MISMATCH_CORNERS), CONFIG, "i0"],
                        jobs, "i0")
    lines = [
        "Wake-up at low leakage",
        "======================",
        "",
        "The wake-up bench from power-down to ready, with the five drawn blocks extracted from their layouts",
        "and supply_mon schematic, run by ``make wakeup-low-leakage`` (``scripts/wakeup_low_leakage.py``,",
        "which also wrote this file). wake_us runs from the fall of pd to ready or to the output's last",
        "exit from 5 mV, whichever is later. The error is the largest distance of the shaper output from",
        "its settled value at or after ready, against 5 mV.",
        "",
        "At 1 pA, every corner",
        "---------------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - wake_us",
        "     - after_ready_mv",
    ]
    misses = []
    for corner in CORNERS:
        run = corners.get((corner, "1p", ""), {"failed": "no result printed"})
        if "failed" in run:
            misses.append(f"{corner} 1 pA: {run['failed']}")
            lines += [f"   * - {corner}", f"     - failed: {run['failed']}", "     -"]
            continue
        if float(run["after_ready_mv"]) > 5:
            misses.append(f"{corner} 1 pA: {run['after_ready_mv']} mV")
        lines += [f"   * - {corner}", f"     - {float(run['wake_us']):.2f}", f"     - {float(run['after_ready_mv']):.2f}"]
    lines += ["", "Over mismatch", "-------------", "",
              f"{SAMPLES} samples at each corner, the same seeds for I0 (the i0 bench) and the wake-up. The",
              "rows with the lowest and highest I0 of each corner are marked.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Sample", "     - I0 (pA)", "     - after_ready_mv at 1 pA",
              "     - at 10 pA", "     - at 100 pA"]
    for corner in MISMATCH_CORNERS:
        samples = {sample: float(run["i0_pa"]) for (c, _, sample), run in currents.items()
                   if c == corner and "i0_pa" in run}
        low = min(samples, key=samples.get) if samples else None
        high = max(samples, key=samples.get) if samples else None
        for sample in sorted(samples, key=int):
            mark = " (lowest I0)" if sample == low else " (highest I0)" if sample == high else ""
            cells = []
            for leak in ("1p", "10p", "100p"):
                run = mismatch.get((corner, leak, sample), {"failed": "no result printed"})
                if "failed" in run:
                    cells.append("failed")
                    misses.append(f"{corner} sample {sample} {leak}A: {run['failed']}")
                else:
                    value = float(run["after_ready_mv"])
                    cells.append(f"{value:.2f}")
                    if value > 5:
                        misses.append(f"{corner} sample {sample} {leak}A: {value:.2f} mV")
            lines += [f"   * - {corner}", f"     - {sample}{mark}", f"     - {samples[sample]:.2f}"]
            lines += [f"     - {cell}" for cell in cells]
    lines.append("")
    return finish("doc/wakeup_low_leakage.rst", lines, misses, "wakeup_low_leakage: every run within 5 mV")


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 4))
