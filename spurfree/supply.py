import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .extract import ExtractionError, subcircuit_lines, subcircuit_ports
from .rawfile import RawFileError, read_raw
from .trace import decibels, degrees

SUPPLY = "vdd"
TOP = "rx_channel"
FREQUENCIES_HZ = (17.5e6, 35e6, 52.5e6)
WHOLE_FIGURES = ("psr17_db", "psr35_db", "psr52_db")
PAIR = ("select", "rd")
TOLERANCE_DB = 0.1
FREQUENCY_TOLERANCE = 1e-6


class SupplyError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    fields: tuple
    kind: str
    count: int

    @property
    def nodes(self):
        return self.fields[1 : 1 + self.count]

    @property
    def model(self):
        return self.fields[1 + self.count] if self.fields[0][0] in "xm" else None

    @property
    def ends(self):
        """Channel of a transistor or the two terminals of a resistor or capacitor."""
        if self.kind in ("pmos", "nmos"):
            return {self.nodes[0], self.nodes[2]}
        return set(self.nodes[:2])

    @property
    def gate(self):
        return self.nodes[1] if self.kind in ("pmos", "nmos") else None


def element(fields, where):
    letter = fields[0][0]
    if letter in "cr":
        count = 2
    elif letter == "m":
        count = 4
    elif letter == "x":
        count = len([field for field in fields[1:] if "=" not in field]) - 1
    else:
        raise SupplyError(f"{where}: cannot read the terminals of '{' '.join(fields)}'")
    if count < 2 or len(fields) < count + 2:
        raise SupplyError(f"{where}: cannot read the terminals of '{' '.join(fields)}'")

    model = fields[1 + count] if letter in "xm" else ""
    if letter == "c" or "__cap_" in model:
        kind = "capacitor"
    elif letter == "r" or "__res_" in model:
        kind = "resistor"
    elif model.startswith("sky130_fd_pr__pfet_"):
        kind = "pmos"
    elif model.startswith("sky130_fd_pr__nfet_"):
        kind = "nmos"
    else:
        kind = "instance"
    if kind in ("pmos", "nmos") and count != 4:
        raise SupplyError(f"{where}: a transistor needs four terminals: '{' '.join(fields)}'")
    return Element(tuple(fields), kind, count)


@dataclass(frozen=True)
class Rule:
    group: str
    kind: str | None = None
    ends: frozenset | None = None
    gate: str | None = None

    def takes(self, part):
        return ((self.kind is None or part.kind == self.kind)
                and (self.ends is None or part.ends == self.ends)
                and (self.gate is None or part.gate == self.gate))


def ends(*nets):
    return frozenset(nets)


# the first rule that takes a device sets its group, and a rule with no kind takes the rest
RULES = {
    "input_select": (Rule("select"),),
    "tia_core": (
        Rule("rd", "resistor", ends("vdd", "d")),
        # mld, then mlc by its well
        Rule("load", "pmos", ends("vdd", "dl"), "vbpf"),
        Rule("load", "pmos", ends("d", "dl"), "vbpc"),
        # a capacitor holding a node to vdd goes with the device that the node biases, because
        # split from it the gate's divider gives two shares near 0 db that cancel in the sum
        Rule("load", "pmos", ends("vdd"), "vbpf"),
        Rule("load", "pmos", ends("vdd"), "vbpc"),
        *(Rule("load", "capacitor", ends("vdd", net)) for net in ("d", "dl", "vbpf", "vbpc")),
        # follower header
        Rule("header", "pmos", ends("fd", "vdd"), "pd"),
        Rule("header", "capacitor", ends("fd", "vdd")),
        # supply balance capacitor on the input
        Rule("balance", "pmos", ends("vdd"), "in"),
        Rule("core_other"),
    ),
    "bias": (Rule("bias"),),
    "bus_buffer": (Rule("buffer"),),
    "out_switch": (Rule("out_switch"),),
}
TOP_RULES = (Rule("wiring", "capacitor"),)


def groups_of(rules):
    return list(dict.fromkeys(rule.group for rule in rules))


# the order of the top level's new ports and of the trace deck's sources
GROUPS = [group for rules in (*RULES.values(), TOP_RULES) for group in groups_of(rules)]


def port(group):
    return f"{SUPPLY}_{group}"


def split_subcircuit(text, cell, rules, where=None, blocks=None):
    """Copy of one subcircuit with each group's vdd terminals on a port of its own, and the
    devices of each group. Instances of the cells in blocks pass those cells' new ports on,
    and the copy's header carries them ahead of its own."""
    where = where or cell
    blocks = blocks or {}
    try:
        ports = subcircuit_ports(text, cell)
        lines = subcircuit_lines(text, cell)
    except ExtractionError as error:
        raise SupplyError(f"{where}: {error}") from None
    if SUPPLY not in ports:
        raise SupplyError(f"{where}: {cell} has no port {SUPPLY}")

    members = {group: [] for group in groups_of(rules)}
    body = []
    for fields in lines:
        part = element(fields, where)
        if part.kind == "instance" and part.model in blocks:
            body.append(" ".join([*fields[: 1 + part.count], *blocks[part.model], *fields[1 + part.count :]]))
            continue
        if SUPPLY not in part.nodes:
            body.append(" ".join(fields))
            continue
        rule = next((rule for rule in rules if rule.takes(part)), None)
        if rule is None:
            raise SupplyError(f"{where}: {fields[0]} ({' '.join(part.nodes)}) is on {SUPPLY} and in no group")
        members[rule.group].append(fields[0])
        moved = [port(rule.group) if node == SUPPLY else node for node in part.nodes]
        body.append(" ".join([fields[0], *moved, *fields[1 + part.count :]]))

    for group, names in members.items():
        if not names:
            raise SupplyError(f"{where}: group {group} finds no device")
    passed = [name for names in blocks.values() for name in names]
    header = " ".join([".subckt", cell, *ports, *passed, *(port(group) for group in members)])
    return "\n".join([header, *body, ".ends", ""]), members


def split(blocks, top_text, rules=RULES, top=TOP, top_rules=TOP_RULES, top_where=TOP):
    """Copies of every block and of the top level, keyed by cell, and each group's devices as
    (cell, name), in the order of the top level's new ports. blocks maps each cell to the text
    of its netlist and where that came from."""
    copies, members, added = {}, {}, {}
    for cell, (text, where) in blocks.items():
        copies[cell], found = split_subcircuit(text, cell, rules[cell], where)
        added[cell] = [port(group) for group in found]
        for group, names in found.items():
            members.setdefault(group, []).extend((cell, name) for name in names)

    copies[top], found = split_subcircuit(top_text, top, top_rules, top_where, added)
    for group, names in found.items():
        members.setdefault(group, []).extend((top, name) for name in names)
    return copies, members


def at_frequencies(frequency, response, label, frequencies=FREQUENCIES_HZ):
    frequency = np.real(np.asarray(frequency))
    values = []
    for target in frequencies:
        index = np.flatnonzero(np.abs(frequency - target) <= FREQUENCY_TOLERANCE * target)
        if index.size != 1:
            raise SupplyError(f"{label}: no single ac point at {target / 1e6:g} MHz")
        values.append(complex(response[index[0]]))
    return values


def group_phasors(folder, groups, node="v(bus)", frequencies=FREQUENCIES_HZ):
    """The bus phasor of each group from its own raw file, group_GROUP.raw."""
    found = {}
    for group in groups:
        path = Path(folder) / f"group_{group}.raw"
        plots = [plot for plot in read_raw(path) if plot.variables[0] == "frequency" and node in plot]
        if len(plots) != 1:
            raise SupplyError(f"{path}: needs exactly one ac plot with {node}, found {len(plots)}")
        found[group] = at_frequencies(plots[0]["frequency"], plots[0][node], str(path), frequencies)
    return found


def whole_figures(log_path, names=WHOLE_FIGURES):
    """The supply bench's printed figures, the last value printed under each name."""
    printed = {}
    for line in Path(log_path).read_text().splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match:
            printed[match[1].lower()] = match[2]
    values = []
    for name in names:
        if name not in printed:
            raise SupplyError(f"{log_path}: no figure {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise SupplyError(f"{log_path}: {name} = {printed[name]} is no number") from None
        if not math.isfinite(value):
            raise SupplyError(f"{log_path}: {name} came out as {value}")
        values.append(value)
    return values


def total(phasors, groups):
    return [sum(values) for values in zip(*(phasors[group] for group in groups))]


def check(phasors, whole, frequencies=FREQUENCIES_HZ, tolerance_db=TOLERANCE_DB):
    added = total(phasors, phasors)
    differences = [decibels(value) - figure for value, figure in zip(added, whole)]
    worst = max(range(len(differences)), key=lambda index: abs(differences[index])
                if math.isfinite(differences[index]) else math.inf)
    # written as not within, so a nan fails too
    if not abs(differences[worst]) <= tolerance_db:
        raise SupplyError(
            f"the groups add to {decibels(added[worst]):.3f} dB at "
            f"{frequencies[worst] / 1e6:g} MHz against the whole channel's {whole[worst]:.3f} dB, "
            f"{differences[worst]:+.3f} dB apart, more than {tolerance_db} dB"
        )
    return differences


def table(phasors, whole, differences, frequencies=FREQUENCIES_HZ, pair=PAIR):
    rows = []
    for group in phasors:
        rows.append((group, phasors[group]))
        if group == pair[-1] and all(member in phasors for member in pair):
            rows.append((" + ".join(pair), total(phasors, pair)))
    rows.append(("sum", total(phasors, phasors)))

    lines = [f"{'group':<14}" + "".join(f"{f'{f / 1e6:g} MHz (dB, deg)':>22}" for f in frequencies)]
    for name, values in rows:
        lines.append(f"{name:<14}" + "".join(f"{decibels(v):>13.2f}{degrees(v):>9.1f}" for v in values))
    lines.append(f"{'whole':<14}" + "".join(f"{value:>13.2f}{'':>9}" for value in whole))
    lines.append(f"{'sum - whole':<14}" + "".join(f"{value:>13.3f}{'':>9}" for value in differences))
    return "\n".join(line.rstrip() for line in lines)


def membership(members):
    return "\n".join(f"{group:<14}" + " ".join(f"{cell}.{name}" for cell, name in names)
                     for group, names in members.items())


def write_copies(extracted, channel, out):
    blocks = {}
    for cell in RULES:
        path = Path(extracted) / f"{cell}.merged.spice"
        blocks[cell] = (path.read_text(), str(path))
    copies, members = split(blocks, Path(channel).read_text(), top_where=str(channel))
    Path(out).mkdir(parents=True, exist_ok=True)
    for cell, text in copies.items():
        source = Path(extracted) / f"{cell}.merged.spice" if cell in blocks else Path(channel)
        note = f"* written by python3 -m spurfree.supply from {source}, with {SUPPLY} split by device group\n"
        (Path(out) / f"{cell}.spice").write_text(note + text)
    return members


def parser():
    main = argparse.ArgumentParser(prog="python3 -m spurfree.supply")
    commands = main.add_subparsers(dest="command", required=True)
    copies = commands.add_parser("split", help="copies of the netlists with vdd split by device group")
    copies.add_argument("--extracted", default="build/extracted")
    copies.add_argument("--channel", default="circuits/rx_channel.spice")
    copies.add_argument("--out", default="build/supply")
    shares = commands.add_parser("table", help="each group's share at the bus against the whole channel")
    shares.add_argument("--whole", required=True, help="run.log of the supply bench")
    shares.add_argument("--groups", required=True, help="run folder of the trace, with group_GROUP.raw")
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "split":
            members = write_copies(arguments.extracted, arguments.channel, arguments.out)
            print(membership(members))
            return 0
        phasors = group_phasors(arguments.groups, GROUPS)
        whole = whole_figures(arguments.whole)
        differences = check(phasors, whole)
    except (SupplyError, RawFileError, OSError) as error:
        print(f"spurfree.supply: {error}", file=sys.stderr)
        return 1

    print(table(phasors, whole, differences))
    return 0


if __name__ == "__main__":
    sys.exit(main())
