"""Sequencer bench and reset test in Icarus, on the RTL and on planted slips."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "metsdd_seq.sv"
_spec = importlib.util.spec_from_file_location("seq_sim", ROOT / "scripts" / "seq_sim.py")
seq_sim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(seq_sim)


def run(test, rtl, folder):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "seq_sim.py"), test, "--rtl", str(rtl)],
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    return seq_sim.figures(result.stdout, seq_sim.TESTS[test])


def slip(folder, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    copy = folder / "metsdd_seq.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_bench_passes_on_the_rtl(tmp_path):
    figures = run("seq_bench", RTL, tmp_path)
    assert figures["failures"] == 0
    assert figures["checks"] >= 20


def test_bench_catches_the_planted_fault(tmp_path):
    tree = tmp_path / "tree"
    (tree / "rtl").mkdir(parents=True)
    (tree / "rtl" / "metsdd_seq.sv").write_text(RTL.read_text())
    patch = ROOT / "tests" / "faults" / "early_reset.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True, capture_output=True)
    assert run("seq_bench", tree / "rtl" / "metsdd_seq.sv", tmp_path)["failures"] > 0


def test_bench_catches_a_gate_that_never_wakes_the_synchroniser(tmp_path):
    # an enable of not sleep alone: the synchroniser never sees the sleep request rise
    rtl = slip(tmp_path, "assign clock_enable = !sleep || bias_en;", "assign clock_enable = !sleep;")
    assert run("seq_bench", rtl, tmp_path)["failures"] > 0


def test_bench_catches_a_sequencer_that_ignores_supply_ok(tmp_path):
    rtl = slip(tmp_path, "assign sleep = pd || !supply_ok;", "assign sleep = pd;")
    assert run("seq_bench", rtl, tmp_path)["failures"] > 0


def test_bench_catches_a_short_settle(tmp_path):
    rtl = slip(tmp_path, "COUNT_WIDTH'(T_BIAS + T_SETTLE - 1)", "COUNT_WIDTH'(T_BIAS + T_SETTLE - 2)")
    assert run("seq_bench", rtl, tmp_path)["failures"] > 0


def test_reset_test_passes_on_the_rtl(tmp_path):
    figures = run("seq_reset", RTL, tmp_path)
    assert figures["unknown_outputs"] == 0
    assert figures["samples"] >= 10


def test_reset_test_catches_an_unreset_state(tmp_path):
    rtl = slip(tmp_path, "      state <= OFF;\n", "      state <= state;\n")
    assert run("seq_reset", rtl, tmp_path)["unknown_outputs"] > 0


def test_figures_missing_or_repeated_fail():
    with pytest.raises(ValueError):
        seq_sim.figures("failures = 0\n", ["failures", "checks"])
    with pytest.raises(ValueError):
        seq_sim.figures("failures = 0\nfailures = 1\nchecks = 5\n", ["failures", "checks"])
    assert seq_sim.figures("checks = 7\nfailures = 2\n", ["failures", "checks"]) == {"failures": 2,
                                                                                    "checks": 7}
