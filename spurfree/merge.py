import argparse
import re
import sys
from collections import Counter
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(ValueError):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|mil|m|u|n|p|f)?[a-z]*")


def number(text, where):
    """A spice number, with its scale letters."""
    match = SPICE_NUMBER.fullmatch(text.lower())
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parameters(fields, where):
    found = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise MergeError(f"{where}: '{field}' is not name=value")
        found[name.lower()] = value
    return found


def transistor(line, where):
    """Name, drain, gate, source, body, model and parameters of a kit MOS line, or None."""
    fields = line.split()
    if not fields[0].lower().startswith("x"):
        return None
    model = next((i for i, field in enumerate(fields) if "=" not in field and MOS.fullmatch(field.lower())), None)
    if model is None:
        return None
    if model != 5:
        raise MergeError(f"{where}: a transistor needs four nets before its model, found {model - 1}")
    values = parameters(fields[6:], where)
    for name in ("w", "l"):
        if name not in values:
            raise MergeError(f"{where}: transistor {fields[0]} has no {name}")
    return fields[0], fields[1:5], fields[5], values


def oriented(nets, values, drain):
    """The device with its drain on the given net, its junctions swapped with it."""
    if nets[0] == drain:
        return nets, values
    swapped = {SWAPPED.get(name, name): value for name, value in values.items()}
    return [nets[2], nets[1], nets[0], nets[3]], swapped


def written(value):
    return f"{value:.8g}"


def merge_lines(lines, where="netlist"):
    """Parallel fingers of each subcircuit as one device: same channel nets, gate, body, model and
    every parameter but w, the junctions and nf; w and the junctions summed, nf the fingers."""
    joined = []
    for line in lines:
        if line.startswith("+"):
            if not joined:
                raise MergeError(f"{where}: continuation before any line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))

    devices = []
    subcircuit = None
    seen = 0
    for index, line in enumerate(joined):
        head = line.split()[:1]
        keyword = head[0].lower() if head else ""
        if keyword == ".subckt":
            if subcircuit is not None:
                raise MergeError(f"{where}, line {index + 1}: .subckt inside a subcircuit")
            subcircuit = seen = seen + 1
        elif keyword == ".ends":
            if subcircuit is None:
                raise MergeError(f"{where}, line {index + 1}: .ends with no .subckt")
            subcircuit = None
        elif subcircuit is not None and keyword and not keyword.startswith("*"):
            found = transistor(line, f"{where}, line {index + 1}")
            if found:
                devices.append((index, subcircuit, *found))
    if subcircuit is not None:
        raise MergeError(f"{where}: subcircuit has no .ends")
    if not seen:
        raise MergeError(f"{where}: no subcircuit")

    # fingers of one subcircuit only
    groups = {}
    for index, subcircuit, *device in devices:
        groups.setdefault((subcircuit, channel_key(*device[1:])), []).append((index, *device))
    merged = {members[0][0]: merged_line(members, where) for members in groups.values()}
    fingers = {device[0] for device in devices}
    out = [merged.get(index, line) for index, line in enumerate(joined) if index in merged or index not in fingers]
    return out, len(devices), len(groups)


def channel_key(nets, model, values):
    rest = tuple(sorted((name, value) for name, value in values.items() if name not in SUMMED and name != "nf"))
    return frozenset((nets[0], nets[2])), nets[1], nets[3], model.lower(), rest


def merged_line(members, where):
    """One device for a group of fingers, its drain on the net that most of them have as drain
    (Counter keeps the first finger's on a tie)."""
    drain = Counter(nets[0] for _, _, nets, _, _ in members).most_common(1)[0][0]
    sums = dict.fromkeys(SUMMED, 0.0)
    given = set()
    fingers = 0
    for index, _, nets, _, values in members:
        nets, values = oriented(nets, values, drain)
        for name in SUMMED:
            if name in values:
                sums[name] += number(values[name], f"{where}, line {index + 1}")
                given.add(name)
        fingers += round(number(values.get("nf", "1"), f"{where}, line {index + 1}"))
    _, name, nets, model, values = members[0]
    nets, values = oriented(nets, values, drain)
    fields = [name, *nets, model, f"nf={fingers}"]
    fields += [f"{key}={value}" for key, value in values.items() if key not in SUMMED and key != "nf"]
    fields += [f"{key}={written(sums[key])}" for key in SUMMED if key in given]
    return " ".join(fields)


def merge_file(extracted, layout, merged):
    extracted, layout, merged = Path(extracted), Path(layout), Path(merged)
    for path in (extracted, layout):
        if not path.is_file():
            raise MergeError(f"{path} does not exist")
    if extracted.stat().st_mtime < layout.stat().st_mtime:
        raise MergeError(f"{extracted} is older than {layout}: extract it again")
    lines, fingers, devices = merge_lines(extracted.read_text().splitlines(), str(extracted))
    header = f"* generated by python3 -m spurfree.merge from {extracted.name}: {fingers} fingers as {devices} devices"
    merged.write_text("\n".join([header, *lines]) + "\n")
    return fingers, devices


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spurfree.merge")
    parser.add_argument("extracted", help="magic's extracted netlist")
    parser.add_argument("--layout", required=True, help="the gds it was extracted from")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        fingers, devices = merge_file(arguments.extracted, arguments.layout, arguments.out)
    except MergeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}: {fingers} fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
