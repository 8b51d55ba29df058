#!/usr/bin/env python3
"""Compile and run one of the sequencer's Icarus tests, and pass its figures through."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = {
    "seq_bench": ("failures", "checks"),
    "seq_reset": ("unknown_outputs", "samples"),
}


def figures(text, names):
    """The named figures, each printed exactly once as 'name = integer'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"'{name} = N' printed {len(found)} times")
        values[name] = int(found[0])
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("test", choices=sorted(TESTS))
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "metsdd_seq.sv")
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="seq_sim_")
    compiled = Path(folder) / f"{args.test}.vvp"
    source = ROOT / "tests" / "seq" / f"{args.test}.sv"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(source), str(args.rtl)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        print(compile_run.stdout + compile_run.stderr, file=sys.stderr)
        print(f"seq_sim: iverilog stopped with exit {compile_run.returncode}", file=sys.stderr)
        return 1

    # vvp exits 0 on $finish and non-zero on $fatal
    simulation = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    print(simulation.stdout, end="")
    print(simulation.stderr, end="", file=sys.stderr)
    if simulation.returncode != 0:
        print(f"seq_sim: vvp stopped with exit {simulation.returncode}", file=sys.stderr)
        return 1
    try:
        figures(simulation.stdout, TESTS[args.test])
    except ValueError as error:
        print(f"seq_sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
