"""The channel's p+ diffusion to n-well junctions, read from the schematics, and the bench commands
that record the largest forward voltage across each.

Every PMOS source and drain is a p+ diffusion in the well on its body net. A junction is listed once
for each pair of nets (diffusion, well), with the devices that make it, and marked as lying between
the vdda and vddi domains when its well is on one of them and the other can drive its diffusion. `python3 -m metsdd.junctions`
writes benches/junctions.inc, which the power-up bench includes inside .control, and
benches/junctions_save.inc, its save list.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
TOP = "metsdd_channel"
# the channel as the benches instantiate it (benches/channel_closed.inc), ports in order
BENCH_INSTANCE = "xch"
BENCH_NETS = "in out out pre_out pre_out iref bias_en reset tsel supply_ok vddi vdda vddd 0".split()
INCLUDE = ROOT / "benches" / "junctions.inc"
SAVE_INCLUDE = ROOT / "benches" / "junctions_save.inc"
PMOS = "sg13_hv_pmos"
NMOS = "sg13_hv_nmos"
RESISTOR = "rhigh"
# the two analog domains, and every supply node
DOMAINS = ("vdda", "vddi")
SUPPLIES = ("vdda", "vddi", "vddd")


class NetlistError(ValueError):
    """A schematic could not be read as the channel's hierarchy."""


def subcircuits(folder=CIRCUITS):
    """Every subcircuit in the folder's .spice files: name -> (ports, element lines)."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        current = None
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1]
                found[current] = (fields[2:], [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                found[current][1].append(fields)
    return found


def instance_nets(fields):
    """Nets and subcircuit name of an X line, parameters dropped."""
    words = [word for word in fields[1:] if "=" not in word]
    if len(words) < 2:
        raise NetlistError(f"'{' '.join(fields)}' has no nets")
    return words[:-1], words[-1]


def flat_devices(folder=CIRCUITS):
    """Every device of the channel as (name, model, nodes), with ngspice node names of the bench."""
    cells = subcircuits(folder)
    if TOP not in cells:
        raise NetlistError(f"no subcircuit {TOP} in {folder}")
    top_ports, top_lines = cells[TOP]
    if len(top_ports) != len(BENCH_NETS):
        raise NetlistError(f"{TOP} has {len(top_ports)} ports, the bench connects {len(BENCH_NETS)}")
    top_map = dict(zip(top_ports, BENCH_NETS))
    devices = []
    for fields in top_lines:
        if not fields[0].lower().startswith("x"):
            raise NetlistError(f"{TOP} holds a device ({fields[0]}); it only wires blocks")
        nets, cell = instance_nets(fields)
        if cell not in cells:
            raise NetlistError(f"{TOP}: no subcircuit {cell}")
        ports, lines = cells[cell]
        if len(ports) != len(nets):
            raise NetlistError(f"{fields[0]}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        block_map = {port: top_map.get(net, f"{BENCH_INSTANCE}.{net}") for port, net in zip(ports, nets)}
        for device in lines:
            if device[0].lower().startswith("x"):
                device_nets, model = instance_nets(device)
            else:
                device_nets, model = device[1:3], device[0][0].lower()
            nodes = [block_map.get(net, f"{BENCH_INSTANCE}.{fields[0]}.{net}") for net in device_nets]
            devices.append((f"{fields[0]}.{device[0]}", model, nodes))
    return devices


def supply_domains(devices):
    """The analog supplies that can drive each node through transistor channels and resistors,
    without passing through vss or another supply."""
    links = {}
    for _, model, nodes in devices:
        if model in (PMOS, NMOS):
            ends = (nodes[0], nodes[2])
        elif model == RESISTOR:
            ends = (nodes[0], nodes[1])
        else:
            continue
        links.setdefault(ends[0], set()).add(ends[1])
        links.setdefault(ends[1], set()).add(ends[0])
    stops = set(SUPPLIES) | {"0"}
    reached = {}
    for start in links:
        if start in stops:
            continue
        seen, queue, supplies = {start}, [start], set()
        while queue:
            for neighbour in links[queue.pop()]:
                if neighbour in DOMAINS:
                    supplies.add(neighbour)
                if neighbour in seen or neighbour in stops:
                    continue
                seen.add(neighbour)
                queue.append(neighbour)
        reached[start] = supplies
    return reached


def junctions(folder=CIRCUITS):
    """Sorted list of (diffusion node, well node, [devices], between domains).

    A junction lies between the two domains when its well is on one analog supply and its diffusion
    can be driven from the other one through channels and resistors."""
    devices = flat_devices(folder)
    reached = supply_domains(devices)
    pairs = {}
    for name, model, nodes in devices:
        if model != PMOS:
            continue
        if len(nodes) != 4:
            raise NetlistError(f"{name}: a PMOS needs four nets")
        drain, _, source, body = nodes
        for diffusion in (drain, source):
            if diffusion != body:
                pairs.setdefault((diffusion, body), []).append(name)
    listed = []
    for (diffusion, well), names in sorted(pairs.items()):
        between = well in DOMAINS and bool(reached.get(diffusion, set()) - {well})
        listed.append((diffusion, well, sorted(names), between))
    return listed


def vector(node):
    return "0" if node == "0" else f"v({node})"


def include_text(listed):
    lines = [
        "* Generated by `python3 -m metsdd.junctions` from circuits/*.spice; do not edit.",
        "* Largest forward voltage of every p+ diffusion to n-well junction of the channel over the",
        "* transient, one line each in junctions.txt: diffusion node, well node, volts. Control commands,",
        "* included inside .control after the transient.",
        "echo \"* diffusion well forward_v\" > junctions.txt",
    ]
    for number, (diffusion, well, _, _) in enumerate(listed):
        lines.append(f"let forward_{number} = vecmax({vector(diffusion)} - {vector(well)})")
        lines.append(f"echo \"{diffusion} {well} $&forward_{number}\" >> junctions.txt")
    return "\n".join(lines) + "\n"


def save_nodes(listed):
    """Every node that the include reads, for the bench's save list."""
    return sorted({node for diffusion, well, _, _ in listed for node in (diffusion, well) if node != "0"})


def read_record(path, listed):
    """The record the bench wrote: {(diffusion, well): volts}; every listed junction must be in it."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        try:
            diffusion, well, value = fields[0], fields[1], float(fields[2])
        except (IndexError, ValueError):
            raise NetlistError(f"{path}:{number}: '{line}' is not 'diffusion well volts'") from None
        record[(diffusion, well)] = value
    missing = [f"{diffusion} in {well}" for diffusion, well, _, _ in listed if (diffusion, well) not in record]
    if missing:
        raise NetlistError(f"{path}: no figure for {len(missing)} junctions, first {missing[0]}")
    return record


def generated():
    """The two generated includes: the control commands and the save list."""
    listed = junctions()
    header = "* Generated by `python3 -m metsdd.junctions` from circuits/*.spice; do not edit."
    save = [header]
    nodes = [vector(node) for node in save_nodes(listed)]
    for start in range(0, len(nodes), 8):
        save.append(".save " + " ".join(nodes[start:start + 8]))
    return {INCLUDE: include_text(listed), SAVE_INCLUDE: "\n".join(save) + "\n"}


def main(argv):
    files = generated()
    if len(argv) > 1 and argv[1] == "--check":
        stale = [path.name for path, text in files.items() if not path.is_file() or path.read_text() != text]
        if stale:
            print(f"{', '.join(stale)}: not what the schematics give; run python3 -m metsdd.junctions", file=sys.stderr)
            return 1
        return 0
    for path, text in files.items():
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
