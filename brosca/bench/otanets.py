"""Find the input pair M1 and the cross-coupled pair M2 of brosca_ota by their nets.

The benches that need alpha read whatever netlist they are given (schematic or extracted), where
device names, finger counts and the order of drain and source can differ, so the devices are found
by connectivity: M2a and M2b are the nfet_01v8_lvt devices whose gates sit on each other's drains
and share a source, and each M1 is the nfet_01v8_lvt whose source is on an M2 drain. Parallel
devices on the same nets are kept together, whichever way round extraction wrote them, and their
small-signal figures are summed.
"""

import re
from dataclasses import dataclass, field

PAIR_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
MIRROR_MODEL = "sky130_fd_pr__pfet_01v8_lvt"


class NetlistError(RuntimeError):
    pass


@dataclass
class Group:
    """Parallel devices with the same drain, gate and source."""

    drain: str
    gate: str
    source: str
    names: list = field(default_factory=list)
    model: str = PAIR_MODEL

    def probes(self, path, quantity):
        return [f"@m.{path}.{name}.m{self.model}[{quantity}]" for name in self.names]


@dataclass
class Side:
    label: str
    m1: Group
    m2: Group


def subcircuit_lines(text, name):
    """The element lines of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s[^\n]*\n(.*?)^\.ends", text)
    if not found:
        raise NetlistError(f"no .subckt {name} in the netlist")
    return [line.strip() for line in found.group(1).split("\n") if line.strip() and line.strip()[0] not in "*."]


def subcircuit_ports(text, name):
    """The port names of one .subckt, in order; none where the netlist lacks it."""
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", re.sub(r"\n\+", " ", text))
    return [port.lower() for port in found.group(1).split()] if found else []


def pair_groups(lines, model=PAIR_MODEL):
    """Parallel devices of one model, keyed by gate and the unordered drain and source."""
    groups = {}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) < 6 or words[0][0].lower() != "x" or words[5].lower() != model:
            continue
        name, drain, gate, source = words[0].lower(), *[word.lower() for word in words[1:4]]
        key = (gate, frozenset((drain, source)))
        groups.setdefault(key, Group(drain, gate, source, model=model)).names.append(name)
    return list(groups.values())


def oriented(group, source):
    """The group with its source on the given net and its drain on the other."""
    other = {group.drain, group.source} - {source}
    if len(other) != 1:
        raise NetlistError(f"{group.names[0]} has no terminal on {source}")
    group.drain, group.source = other.pop(), source
    return group


def find_sides(text, cell="brosca_ota"):
    """Both sides of the enhanced pair, as (M1, M2) groups, side a being the inp side."""
    groups = pair_groups(subcircuit_lines(text, cell))
    terminals = {id(group): {group.drain, group.source} for group in groups}
    crossed = []
    for a in groups:
        for b in groups:
            common = terminals[id(a)] & terminals[id(b)]
            if a is b or len(common) != 1:
                continue
            if terminals[id(b)] - common == {a.gate} and terminals[id(a)] - common == {b.gate}:
                crossed.append((oriented(a, next(iter(common))), b))
    if len(crossed) != 2:
        raise NetlistError(f"expected one cross-coupled {PAIR_MODEL} pair in {cell}, found {len(crossed) // 2}")
    inputs = subcircuit_ports(text, cell)[:2]
    sides = []
    for m2, _ in crossed:
        m1 = [group for group in groups if group.gate in inputs and m2.drain in terminals[id(group)]]
        if len(m1) != 1:
            raise NetlistError(f"expected one input device on node {m2.drain}, found {len(m1)}")
        sides.append(Side(m1[0].gate, oriented(m1[0], m2.drain), m2))
    return sorted(sides, key=lambda side: inputs.index(side.label))


def mirror(text, side, cell="brosca_ota"):
    """(diode, output units) of the PMOS mirror that one side's M1 drives, as groups of parallel devices."""
    node = side.m1.drain
    gated = [group for group in pair_groups(subcircuit_lines(text, cell), MIRROR_MODEL) if group.gate == node]
    diodes = [group for group in gated if node in (group.drain, group.source)]
    outputs = [group for group in gated if node not in (group.drain, group.source)]
    if len(diodes) != 1 or len(outputs) != 1:
        raise NetlistError(f"expected one diode and one output group of {MIRROR_MODEL} on node {node}, found "
                           f"{len(diodes)} and {len(outputs)}")
    return diodes[0], outputs[0]


def side_probes(side, path="xdut"):
    """Probes whose sum gives gms1 (gm + gmbs + gds of M1) and gm2 of one side."""
    gms1 = [probe for quantity in ("gm", "gmbs", "gds") for probe in side.m1.probes(path, quantity)]
    return gms1, side.m2.probes(path, "gm")


def printed(output, probe):
    """The value that ngspice printed for one probe."""
    found = re.findall(rf"(?im)^{re.escape(probe)}\s*=\s*(\S+)", output)
    if not found:
        raise NetlistError(f"ngspice printed no value for {probe}")
    return float(found[-1])


def side_alpha(output, side, path="xdut"):
    """alpha of one side, gms1 over gm2, from the operating point that ngspice printed."""
    gms1, gm2 = side_probes(side, path)
    return sum(printed(output, probe) for probe in gms1) / sum(printed(output, probe) for probe in gm2)
