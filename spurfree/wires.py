import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from .extract import subcircuit_lines, subcircuit_ports
from .merge import number

BEGIN = "* wires between blocks"
END = "* end of wires"

# couplings below this are left out, and their sum is given in the header
SMALLEST_FARAD = 0.1e-15


class WireError(ValueError):
    pass


def capacitances(text, cell, where):
    """Capacitance between each pair of nets of one subcircuit, summed over its capacitors."""
    pairs = defaultdict(float)
    for fields in subcircuit_lines(text, cell):
        if not fields[0].startswith("c"):
            continue
        if len(fields) != 4:
            raise WireError(f"{where}: a capacitor needs two nets and a value: {' '.join(fields)}")
        first, second = sorted(fields[1:3])
        if first != second:
            pairs[(first, second)] += number(fields[3], where)
    return pairs


def subcircuit(text, cell):
    """Ports and instances (name, nets, cell) of one subcircuit."""
    instances = [(fields[0], fields[1:-1], fields[-1]) for fields in subcircuit_lines(text, cell)
                 if fields[0].startswith("x")]
    return subcircuit_ports(text, cell), instances


def inside(channel, cells):
    """The capacitances of every block's own extraction, with its nets named as in the flat
    extraction of the channel: a port by the channel's net, any other net as instance_net."""
    _, instances = channel
    pairs = defaultdict(float)
    for instance, nets, cell in instances:
        if cell not in cells:
            raise WireError(f"no extraction of {cell} for {instance}")
        ports, capacitors = cells[cell]
        if len(ports) != len(nets):
            raise WireError(f"{instance} has {len(nets)} nets and {cell} {len(ports)} ports")
        named = dict(zip(ports, nets))
        for (first, second), farad in capacitors.items():
            first, second = sorted(named.get(net, f"{instance}_{net}") for net in (first, second))
            if first != second:
                pairs[(first, second)] += farad
    return pairs


def wires(flat, blocks, top_nets, ground="vss"):
    """What the drawn channel adds to the blocks: couplings between the channel's own nets as
    they are, and a channel net's coupling to a net inside a block lumped to ground."""
    added = defaultdict(float)
    left_out = 0.0
    for pair in set(flat) | set(blocks):
        farad = flat.get(pair, 0.0) - blocks.get(pair, 0.0)
        first, second = pair
        if first in top_nets and second in top_nets:
            kept_pair = pair
        elif first in top_nets:
            kept_pair = tuple(sorted((first, ground)))
        elif second in top_nets:
            kept_pair = tuple(sorted((second, ground)))
        else:
            kept_pair = None
        if kept_pair and kept_pair[0] != kept_pair[1]:
            added[kept_pair] += farad
        else:
            left_out += farad
    kept = {}
    for pair, farad in added.items():
        if abs(farad) >= SMALLEST_FARAD:
            kept[pair] = farad
        else:
            left_out += farad
    return kept, left_out


def section(kept, left_out, source):
    lines = [f"{BEGIN}, written by python3 -m spurfree.wires from {source}: do not edit",
             f"* {left_out * 1e15:.2f} ff left out, between nets inside blocks, from ground to nets inside blocks",
             "* and in couplings under 0.1 ff"]
    for (first, second), farad in sorted(kept.items(), key=lambda item: -item[1]):
        lines.append(f"cw_{first}_{second} {first} {second} {farad * 1e15:.2f}f")
    lines.append(END)
    return lines


def replace_section(text, lines, where):
    old = text.splitlines()
    begin = [i for i, line in enumerate(old) if line.startswith(BEGIN)]
    end = [i for i, line in enumerate(old) if line.startswith(END)]
    if len(begin) != 1 or len(end) != 1 or end[0] < begin[0]:
        raise WireError(f"{where}: needs one '{BEGIN}' line and one '{END}' line after it")
    return "\n".join(old[:begin[0]] + lines + old[end[0] + 1:]) + "\n"


def negative(kept):
    return [f"{first}-{second} {farad * 1e15:.2f} ff" for (first, second), farad in kept.items() if farad < 0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spurfree.wires")
    parser.add_argument("flat", help="magic's flat extraction of the drawn channel")
    parser.add_argument("--channel", required=True, help="the channel's netlist, whose wire section is rewritten")
    parser.add_argument("--cell", default="rx_channel")
    parser.add_argument("--block", action="append", default=[], help="a block's own extraction, once for each")
    arguments = parser.parse_args(argv)
    try:
        flat_path, channel_path = Path(arguments.flat), Path(arguments.channel)
        channel_text = channel_path.read_text()
        channel = subcircuit(channel_text, arguments.cell)
        cells = {}
        for block in arguments.block:
            path = Path(block)
            text = path.read_text()
            name = re.search(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
            if not name:
                raise WireError(f"{path}: no .subckt")
            cell = name[1].lower()
            cells[cell] = (subcircuit_ports(text, cell), capacitances(text, cell, str(path)))
        ports, instances = channel
        top_nets = set(ports) | {net for _, nets, _ in instances for net in nets}
        flat = capacitances(flat_path.read_text(), arguments.cell, str(flat_path))
        if not flat:
            raise WireError(f"{flat_path}: no capacitors")
        kept, left_out = wires(flat, inside(channel, cells), top_nets)
        wrong = negative(kept)
        if wrong:
            raise WireError(f"the channel's extraction holds less than its blocks between {', '.join(wrong)}")
        lines = section(kept, left_out, flat_path.name)
        channel_path.write_text(replace_section(channel_text, lines, str(channel_path)))
    except (OSError, WireError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(kept)} wire capacitances into {arguments.channel}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
