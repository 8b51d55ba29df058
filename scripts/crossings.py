"""Runs the channel's shortest benches at the crossings of the ranges and writes doc/crossings.rst."""

import csv
import subprocess
import sys
import tomllib
from pathlib import Path

from report import finish

CONFIG = "benches/crossings.toml"
CROSSINGS = [
    ("ff_3v0_hot_bcs", "ff, 3.0 V, 70 C, bcs passives"),
    ("ss_3v6_cold_wcs", "ss, 3.6 V, -20 C, wcs passives"),
    ("ss_3v0_cold_bcs", "ss, 3.0 V, -20 C, bcs passives"),
    ("ff_3v6_hot_wcs", "ff, 3.6 V, 70 C, wcs passives"),
    ("ss_3v0_hot_bcs", "ss, 3.0 V, 70 C, bcs passives"),
    ("ff_3v6_cold_wcs", "ff, 3.6 V, -20 C, wcs passives"),
    ("ss_3v0_cold_rwcs_cbcs", "ss, 3.0 V, -20 C, rhigh at wcs and cap_cmim at bcs"),
]
BENCHES = ["channel", "stab_csa", "stab_shaper", "servo_step", "enc", "inl", "psrr", "range_switch"]
# decay and wake-up are the longest runs, so they go only to the two crossings where I0 and Ut lie furthest apart
SLOW_BENCHES = ["decay", "wakeup"]
SLOW_AT = {"ss_3v0_hot_bcs", "ff_3v6_cold_wcs"}


def limits():
    # about 100 mV of saturation margin is the design's own target for the bias mirrors
    rows = {"margins.bias_dist_margin_mv": {"min": 100}}
    for path in ("signoff/metsdd.limits.toml", "signoff/metsdd.toml"):
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def simulate(crossing, jobs, benches, folder, schematic):
    out = Path("build/crossings") / crossing / folder
    command = ["signoff", "sim", "-j", str(jobs), "--samples", "0", "--out", str(out), "--corner", crossing,
               *(["--schematic"] if schematic else []), CONFIG, *benches]
    print(" ".join(command), flush=True)
    log = subprocess.run(command, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(log.stdout + log.stderr)
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise SystemExit(f"crossings: {crossing} wrote no values; see {out / 'sim.log'}")
    failures = [line for line in log.stdout.splitlines() if ": the post of" in line or "ngspice:" in line]
    return list(csv.DictReader(values.open())), failures, log.stdout


def run(crossing, jobs):
    benches = BENCHES + (SLOW_BENCHES if crossing in SLOW_AT else [])
    rows, failures, _ = simulate(crossing, jobs, benches, "extracted", schematic=False)
    # The margins name devices, which only the schematic keeps; the bench has no row, so its figures
    # come from the printed line.
    _, more, text = simulate(crossing, jobs, ["margins"], "schematic", schematic=True)
    failures += more
    for line in text.splitlines():
        if line.startswith(f"margins {crossing}: "):
            for pair in line.split(": ", 1)[1].split(", "):
                name, number = pair.split("=")
                rows.append({"row": f"margins.{name}", "where": f"{crossing} (schematic)", "value": number,
                             "unit": "mV"})
    return rows, failures


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts)


def status(row, value):
    if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
        return "missed"
    return "met"


def main(jobs):
    rows = limits()
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench was run once at the six crossings of the specification's ranges, and",
        "at one more with the passives at opposite corners, by ``make crossings`` (``scripts/crossings.py``,",
        "which also wrote this file), with the five drawn blocks extracted from their layouts and supply_mon",
        "schematic. Decay and wake-up ran at the two crossings named in the script. Every figure is held",
        "to the limit of the row that names it at the locked corners. The margins, from the schematic",
        "because they name devices, are the least saturation margin (vds - vdss) among the bias and core",
        "devices that must stay saturated, and the replica offset in - vrep. Rows that hold at named",
        "corners only are printed without a verdict.",
        "",
    ]
    misses = []
    for crossing, words in CROSSINGS:
        values, failures = run(crossing, jobs)
        lines += [crossing, "-" * len(crossing), "", f"{words}.", "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Where", "     - Value", "     - Limit", "     - Status"]
        for value in values:
            row = rows.get(value["row"], {})
            number = float(value["value"])
            if "corners" in row:
                verdict = f"printed (the row holds at {', '.join(row['corners'])} only)"
            else:
                verdict = status(row, number) if row else "printed"
            if row.get("stretch"):
                verdict += " (stretch)"
            elif verdict == "missed":
                misses.append(f"{crossing} {value['row']} {value['where']} {number:.4g}")
            lines += [f"   * - {value['row']}", f"     - {value['where']}", f"     - {number:.4g} {value['unit']}",
                      f"     - {bound(row)}", f"     - {verdict}"]
        for failure in failures:
            misses.append(f"{crossing} {failure}")
            lines += [f"   * - run failed", f"     - {crossing}", f"     - {failure}", "     -", "     - missed"]
        lines.append("")
    return finish("doc/crossings.rst", lines, misses, "crossings: every row met")


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 4))
