"""Runs I0 of the Mf feedback against its replica over mismatch at 27 and -20 C, writes doc/i0_spread.rst."""

import csv
import math
import subprocess
import sys
from pathlib import Path

SAMPLES = 16
RUNS = [("27 C", "typ", []), ("-20 C", "typ", ["--at", "temp=-20"])]


def run(label, corner, extra, jobs):
    out = Path("build/i0_spread") / label.replace(" ", "").replace("-", "m")
    command = ["signoff", "sim", "-j", str(jobs), "--samples", str(SAMPLES), "--out", str(out),
               "--corner", corner, *extra, "benches/crossings.toml", "i0"]
    print(" ".join(command), flush=True)
    log = subprocess.run(command, capture_output=True, text=True)
    (out / "sim.log").write_text(log.stdout + log.stderr)
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise SystemExit(f"i0_spread: no values at {label}; see {out / 'sim.log'}")
    rows = [row for row in csv.DictReader(values.open()) if row["row"] == "i0_window"]
    if len(rows) != SAMPLES:
        raise SystemExit(f"i0_spread: {len(rows)} of {SAMPLES} samples at {label}; see {out / 'sim.log'}")
    return {row["where"].split("sample ")[1]: float(row["value"]) for row in rows}


def main(jobs):
    lines = [
        "I0 over mismatch",
        "================",
        "",
        f"I0, the current of Mf in each direction at zero leakage, was fitted from the DC level of pre_out at",
        f"10, 30 and 100 pA for {SAMPLES} mismatch samples at the typical process and supply, at 27 and -20 C, with",
        "the five drawn blocks extracted from their layouts and supply_mon schematic (``make i0-spread``,",
        "``scripts/i0_spread.py``, which also wrote this file). The samples carry the same seeds at both",
        "temperatures.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Temperature",
        "     - exp(mean of ln(I0))",
        "     - sigma of ln(I0)",
        "     - Lowest I0 (sample)",
        "     - Highest I0 (sample)",
        "     - Nominal times exp(-3 sigma) to exp(+3 sigma)",
    ]
    for label, corner, extra in RUNS:
        currents = run(label, corner, extra, jobs)
        logs = [math.log(value) for value in currents.values()]
        mean = sum(logs) / len(logs)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in logs) / (len(logs) - 1))
        low = min(currents, key=currents.get)
        high = max(currents, key=currents.get)
        centre = math.exp(mean)
        lines += [
            f"   * - {label}",
            f"     - {centre:.2f} pA",
            f"     - {sigma:.3f}",
            f"     - {currents[low]:.2f} pA ({low})",
            f"     - {currents[high]:.2f} pA ({high})",
            f"     - {centre * math.exp(-3 * sigma):.2f} to {centre * math.exp(3 * sigma):.2f} pA",
        ]
    Path("doc/i0_spread.rst").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 4))
