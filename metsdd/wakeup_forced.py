"""Wake-up with I0 forced low: benches/wakeup.sp with every unit of bias_dist's ib_mf divider diode widened.

A command bench (signoff's [[bench]] with command and cell). The diode XMmfd is drawn as single-finger
units, and the extracted netlist names its devices by number, so this script finds the units in
$SIGNOFF_NETLIST by their connections (drain and gate on ngate_mf, source on vss, in bias_dist) and
writes an alter line for each in place of the deck's marked i0_force block. Every unit is widened by
1 / i0_force, as the schematic's one device was. The figures are those of the wakeup post.
"""
import os
import re
import sys
from pathlib import Path

from metsdd import post
from metsdd.model import ROOT, SimulationError, run_deck, write_spiceinit

DECK = ROOT / "benches" / "wakeup.sp"
BEGIN, END = "* i0_force alter: begin", "* i0_force alter: end"


def diode_units(netlist):
    """(name, w in m) of each device of subckt bias_dist with drain and gate on ngate_mf, source on vss."""
    units, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "bias_dist"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and len(words) > 5 and words[5] == "sg13_hv_nmos":
            if words[1:4] == ["ngate_mf", "ngate_mf", "vss"]:
                sizes = dict(re.findall(r"(\w+)=([^\s]+)", line))
                units.append((words[0].lower(), float(sizes["w"].rstrip("u")) * 1e-6))
    return units


def compose(header, netlist_path, netlist, force):
    units = diode_units(netlist)
    if not units:
        raise SimulationError("no unit of the ib_mf divider diode in bias_dist")
    lines = DECK.read_text().splitlines()
    begin, end = lines.index(BEGIN), lines.index(END)
    alters = [f"alter @n.xch.xbias.{name}.nsg13_hv_nmos[w] = {w / force:.6g}" for name, w in units]
    if lines[-1].strip().lower() != ".end":
        raise SimulationError(f"{DECK.name} does not end with .end")
    body = lines[1:begin] + alters + lines[end + 1:-1]
    sequencer = (ROOT / "benches" / "sequencer.inc").read_text().replace("$ROOT", str(ROOT))
    body = [sequencer if line.strip() == ".include benches/sequencer.inc" else line for line in body]
    # The deck's own default for i0_force comes after the header's, so the forced value goes last.
    tail = [f".param i0_force = {force:g}", ".end", ""]
    return "\n".join([lines[0], f".include {header}", f".include {netlist_path}", *body, *tail]), len(units)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    force = os.environ.get("SIGNOFF_I0_FORCE")
    if not folder.is_dir() or not header or not netlist or force is None:
        print("wakeup_forced: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_I0_FORCE must be set",
              file=sys.stderr)
        return 2
    force = float(force)
    if not 0 < force < 1:
        print(f"wakeup_forced: i0_force must lie between 0 and 1, not {force}", file=sys.stderr)
        return 2
    try:
        text, count = compose(header, netlist, Path(netlist).read_text(), force)
        write_spiceinit(folder)
        run_deck(folder, "wakeup_forced", text)
        post.wakeup(folder)
    except (SimulationError, post.MeasureError, post.DataError, KeyError) as error:
        print(f"wakeup_forced: {error}", file=sys.stderr)
        return 1
    print(f"diode_units = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
