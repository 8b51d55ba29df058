"""The forced-I0 wake-up finds the diode units of the ib_mf divider in an extracted netlist."""
from pathlib import Path

import pytest

from metsdd import wakeup_forced
from metsdd.model import SimulationError

CASE = Path(__file__).resolve().parent / "cases" / "bias_dist_extracted.spice"


def test_diode_units_are_found_by_their_connections():
    units = wakeup_forced.diode_units(CASE.read_text())
    assert [name for name, _ in units] == ["x3", "x9", "x14"]
    assert all(w == pytest.approx(0.3e-6) for _, w in units)


def test_every_unit_is_widened_in_place_of_the_marked_block():
    text, count = wakeup_forced.compose("header.spice", "cells.spice", CASE.read_text(), 0.5)
    assert count == 3
    assert "alter @n.xch.xbias.x9.nsg13_hv_nmos[w] = 6e-07" in text
    assert "i0_force below 1 runs only through" not in text
    assert text.rstrip().endswith(".param i0_force = 0.5\n.end")


def test_a_netlist_without_the_units_fails():
    with pytest.raises(SimulationError):
        wakeup_forced.compose("header.spice", "cells.spice", ".subckt bias_dist a\n.ends\n", 0.5)
