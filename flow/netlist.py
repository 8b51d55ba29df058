"""Routed gate netlist of metsdd_seq: reading 6_final.v and the clock-gate check."""

import re
from dataclasses import dataclass, field

OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "L_HI", "L_LO", "GCLK"}
PASS_CELLS = re.compile(r"sg13g2_(buf|dlygate\w*)_\d+$")
FILL_CELLS = re.compile(r"sg13g2_(fill|decap)_\d+$")


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list
    instances: list


# Verilog reader
# Only what write_verilog emits for a flat routed block is accepted: declarations, cell instances
# and net aliases (assign of one net to another, where an output port also feeds logic inside).
# Anything else (constants, expressions, buses in connections, a second module) stops the reader,
# because a silently dropped line would hide a connection from the clock-gate check.
_TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?|\d+'[bhd][0-9a-fA-FxzXZ_]+|[(),;.]|\S")


def _tokens(text):
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    for token in _TOKEN.findall(text):
        yield token[1:] if token.startswith("\\") else token


def read_verilog(text):
    tokens = list(_tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise NetlistError("netlist ends early")
        token = tokens[position]
        position += 1
        if expected is not None and token != expected:
            raise NetlistError(f"expected '{expected}', found '{token}'")
        return token

    take("module")
    name = take()
    ports = []
    take("(")
    while True:
        ports.append(take())
        if take() == ")":
            break
    take(";")

    instances = []
    aliases = {}
    while True:
        token = take()
        if token == "endmodule":
            break
        if token in ("input", "output", "inout", "wire"):
            while take() != ";":
                pass
            continue
        if token == "assign":
            target = take()
            take("=")
            source = take()
            take(";")
            if "'" in source or not re.match(r"[A-Za-z_]", source):
                raise NetlistError(f"assign {target} = {source} is not a net alias")
            aliases[target] = source
            continue
        if not token.startswith("sg13g2_"):
            raise NetlistError(f"unexpected statement '{token}'")
        instance = Instance(token, take())
        take("(")
        if tokens[position] == ")":
            take()
        else:
            while True:
                take(".")
                pin = take()
                take("(")
                net = take()
                if net == ")":
                    net = None
                else:
                    if "'" in net:
                        raise NetlistError(f"{instance.name}.{pin} is tied to a constant")
                    take(")")
                instance.pins[pin] = net
                if take() == ")":
                    break
        take(";")
        instances.append(instance)

    if position != len(tokens):
        raise NetlistError("text after endmodule")
    if not instances:
        raise NetlistError("module has no instances")
    _merge_aliases(instances, ports, aliases)
    return Module(name, ports, instances)


def _merge_aliases(instances, ports, aliases):
    """Give each aliased pair one name, the port's where one of them is a port."""
    rename = {}
    for target, source in aliases.items():
        if target in ports and source in ports:
            raise NetlistError(f"ports {target} and {source} are joined")
        keep, drop = (source, target) if source in ports else (target, source)
        if drop in rename or keep in rename:
            raise NetlistError(f"net {drop} is aliased twice")
        rename[drop] = keep
    for instance in instances:
        for pin, net in instance.pins.items():
            instance.pins[pin] = rename.get(net, net)


def is_fill(cell):
    return bool(FILL_CELLS.match(cell))


def logic_instances(module):
    return [instance for instance in module.instances if not is_fill(instance.cell)]


# clock gate
def _drivers(module):
    drivers = {}
    for instance in module.instances:
        for pin, net in instance.pins.items():
            if pin in OUTPUT_PINS and net is not None:
                if net in drivers:
                    raise NetlistError(f"net {net} has two drivers")
                drivers[net] = (instance, pin)
    return drivers


def _source(net, drivers):
    """Follow a net back through buffers to the cell or port that drives it."""
    for _ in range(64):
        if net not in drivers:
            return None, net
        instance, _pin = drivers[net]
        if not PASS_CELLS.match(instance.cell):
            return instance, net
        net = instance.pins.get("A")
    raise NetlistError("buffer chain does not end")


def check_clock_gate(module, clock="clk"):
    """Check that every flip-flop is clocked by one AND gate of clk and a latch that is open while clk
    is low. Returns (latch, gate, flip-flop count); raises NetlistError otherwise."""
    drivers = _drivers(module)
    latches = [i for i in module.instances if re.match(r"sg13g2_dl[hl]\w*_\d+$", i.cell)]
    flops = [i for i in module.instances if "CLK" in i.pins and re.match(r"sg13g2_s?df", i.cell)]
    if len(latches) != 1:
        raise NetlistError(f"expected one latch, found {len(latches)}")
    if not flops:
        raise NetlistError("no flip-flops")
    latch = latches[0]

    if "GATE_N" not in latch.pins:
        raise NetlistError(f"latch {latch.name} ({latch.cell}) is not open while the clock is low")
    source, net = _source(latch.pins["GATE_N"], drivers)
    if source is not None or net != clock:
        raise NetlistError(f"latch {latch.name} is not gated by {clock}")

    gates = set()
    for flop in flops:
        source, net = _source(flop.pins["CLK"], drivers)
        if source is None:
            raise NetlistError(f"flip-flop {flop.name} is clocked straight from {net}")
        gates.add(source.name)
    if len(gates) != 1:
        raise NetlistError(f"flip-flops are clocked from {len(gates)} cells: {sorted(gates)}")
    gate = next(i for i in module.instances if i.name in gates)
    if not re.match(r"sg13g2_and2_\d+$", gate.cell):
        raise NetlistError(f"flip-flops are clocked from {gate.name} ({gate.cell}), not an AND gate")

    inputs = [_source(gate.pins.get(pin), drivers) for pin in ("A", "B")]
    seen = {("port", net) if instance is None else ("cell", instance.name) for instance, net in inputs}
    if seen != {("port", clock), ("cell", latch.name)}:
        raise NetlistError(f"clock gate {gate.name} does not combine {clock} with latch {latch.name}")
    return latch, gate, len(flops)
