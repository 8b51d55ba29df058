#!/usr/bin/env python3
"""metsdd_seq through the stock ORFS flow, then slack, derate, routing and clock-gate checks."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
"""

CDL_SCRIPT = """\
read_db {odb}
write_cdl -masters {masters} {cdl}
"""


class FlowError(Exception):
    pass


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return Path(value)


def run_flow(flow_home, work, cores):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"ORFS stopped with exit {result.returncode}, see {work / 'flow.log'}")


def worst_slacks(results, lib, folder):
    """Worst setup and hold slack in ns with one corner's Liberty loaded."""
    script = folder / "sta.tcl"
    script.write_text(STA_SCRIPT.format(lib=lib, odb=results / "6_final.odb",
                                        sdc=results / "6_final.sdc", spef=results / "6_final.spef"))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                            capture_output=True, text=True)
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"STA stopped with exit {result.returncode}, see {folder / 'sta.log'}")
    return parse_slacks(result.stdout)


def parse_slacks(text):
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_slack = (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"STA printed {len(found)} {kind} slacks")
        try:
            slacks[kind] = float(found[0])
        except ValueError:
            raise FlowError(f"STA printed {kind} slack '{found[0]}'") from None
    return slacks


def write_cdl(results, masters, cdl, folder, cells):
    """The routed netlist as CDL from OpenROAD, on the kit's cell masters, whose pin orders are those
    of the kit's cell SPICE library."""
    script = folder / "cdl.tcl"
    script.write_text(CDL_SCRIPT.format(odb=results / "6_final.odb", masters=masters, cdl=cdl))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                            capture_output=True, text=True)
    (folder / "cdl.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not cdl.is_file():
        raise FlowError(f"write_cdl stopped with exit {result.returncode}, see {folder / 'cdl.log'}")
    written = count_cdl_instances(cdl.read_text())
    if written != cells:
        raise FlowError(f"the CDL holds {written} cells, the routed netlist {cells}")


def count_cdl_instances(text):
    """Cell instances of the one subcircuit metsdd_seq in a CDL netlist."""
    subcircuits = re.findall(r"^\.SUBCKT\s+(\S+)", text, re.M | re.I)
    if subcircuits != ["metsdd_seq"]:
        raise FlowError(f"the CDL defines {subcircuits}, not metsdd_seq alone")
    return len(re.findall(r"^X", text, re.M | re.I))


def derate_pct(sdc_text):
    """Smallest of the early and late derates, in percent, from set_timing_derate lines."""
    derates = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        numbers = [float(word) for word in words[1:] if re.fullmatch(r"[0-9.]+(e-?\d+)?", word)]
        if len(numbers) != 1:
            raise FlowError(f"unread derate line: {line.strip()}")
        for flag in ("-early", "-late"):
            if flag in words:
                derates[flag] = numbers[0]
    if set(derates) != {"-early", "-late"}:
        raise FlowError("the final SDC lacks an early or a late derate")
    return min(100 * (1 - derates["-early"]), 100 * (derates["-late"] - 1))


def route_violations(report, log_text):
    """Violations listed in the detailed-route report, checked against the router's last count."""
    if not report.is_file():
        raise FlowError(f"no detailed-route report {report}")
    listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type"))
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the route log has no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"route log counts {counts[-1]} violations, the report lists {listed}")
    return listed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, under build/ (default: $SIGNOFF_DIR)")
    parser.add_argument("--spice", type=Path, help="also write the routed netlist as CDL (SPICE) here")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()
    if args.folder is None:
        parser.error("give a run folder, or run under signoff")

    try:
        flow_home = environment_path("FLOW_HOME")
        folder = args.folder.resolve()
        if args.spice and args.spice.exists():
            args.spice.unlink()
        work = folder / "work"
        run_flow(flow_home, work, args.cores)

        results = work / "results" / "ihp-sg13g2" / "metsdd_seq" / "base"
        logs = work / "logs" / "ihp-sg13g2" / "metsdd_seq" / "base"
        reports = work / "reports" / "ihp-sg13g2" / "metsdd_seq" / "base"
        failures = []

        # slack at each corner
        lib_folder = flow_home / "platforms" / "ihp-sg13g2" / "lib"
        for corner, lib in CORNER_LIBS.items():
            corner_folder = folder / f"sta_{corner}"
            corner_folder.mkdir(exist_ok=True)
            slacks = worst_slacks(results, lib_folder / lib, corner_folder)
            for kind, slack in slacks.items():
                print(f"{kind}_slack_{corner}_ns = {slack:.3f}")
                if slack < 0:
                    failures.append(f"{kind} slack at the {corner} corner is {slack:.3f} ns")

        # derate and routing
        derate = derate_pct((results / "6_final.sdc").read_text())
        print(f"derate_pct = {derate:.2f}")
        if derate < 5 - 1e-9:
            failures.append(f"derate is {derate:.2f} %")
        violations = route_violations(reports / "5_route_drc.rpt",
                                      (logs / "5_2_route.log").read_text())
        print(f"route_violations = {violations}")
        if violations:
            failures.append(f"{violations} routing violations")

        # clock gate and cell count
        module = netlist.read_verilog((results / "6_final.v").read_text())
        cells = len(netlist.logic_instances(module))
        print(f"cells = {cells}")
        try:
            latch, gate, flops = netlist.check_clock_gate(module)
            print(f"gated_flops = {flops}")
            print(f"clock gate: latch {latch.name} ({latch.cell}), gate {gate.name} ({gate.cell})")
        except netlist.NetlistError as error:
            failures.append(f"clock gate: {error}")

        if args.spice:
            args.spice.parent.mkdir(parents=True, exist_ok=True)
            masters = flow_home / "platforms" / "ihp-sg13g2" / "cdl" / "sg13g2_stdcell.cdl"
            write_cdl(results, masters, args.spice.resolve(), folder, cells)
            print(f"wrote {args.spice}")
    except (FlowError, netlist.NetlistError, OSError) as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    for failure in failures:
        print(f"seq_flow: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
