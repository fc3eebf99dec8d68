import argparse
import csv
import json
import re
import statistics
import sys
from pathlib import Path

from .worst import extremes, worst

# bench, row of the locked mismatch run, figure, whether higher is worse
FIGURES = (
    ("thd", "thd_mismatch", "thd_dbc", True),
    ("ac", "zt35_mismatch", "zt35_db", None),
)
CORNERS = ("ss", "ff")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


class MismatchError(Exception):
    pass


def samples(path, row, corner):
    """Every sample's value of one row at one corner, in sample order."""
    if not path.is_file():
        raise MismatchError(f"{path} is missing; run make mismatch")
    found = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] != row:
                continue
            match = SAMPLE.match(line["where"])
            if match is None or match[1] != corner:
                continue
            found[int(match[2])] = float(line["value"])
    if len(found) < 2:
        raise MismatchError(f"{path}: {len(found)} samples of {row} at {corner}, need at least 2")
    return [found[key] for key in sorted(found)]


def summary(values, higher_is_worse):
    least, greatest = extremes(values)
    result = {
        "samples": len(values),
        "mean": statistics.fmean(values),
        "sigma": statistics.stdev(values),
        "least": least,
        "greatest": greatest,
    }
    if higher_is_worse is not None:
        result["worst"] = worst(values, higher_is_worse)
        result["worst_sample"] = values.index(result["worst"]) + 1
    return result


def collect(folder):
    table = {}
    for bench, row, figure, higher_is_worse in FIGURES:
        for corner in CORNERS:
            path = folder / f"{bench}-{corner}" / "spec" / "values.csv"
            table.setdefault(figure, {})[corner] = summary(samples(path, row, corner), higher_is_worse)
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spurfree.mismatch")
    parser.add_argument("folder", help="folder of make mismatch, one run folder a bench and corner")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        table = collect(folder)
    except (MismatchError, ValueError) as error:
        print(f"spurfree.mismatch: {error}", file=sys.stderr)
        return 1
    (folder / "summary.json").write_text(json.dumps(table, indent=2))
    for figure, by_corner in table.items():
        for corner, result in by_corner.items():
            line = (f"{figure} {corner}: {result['samples']} samples, mean {result['mean']:.2f}, "
                    f"sigma {result['sigma']:.2f}, {result['least']:.2f} to {result['greatest']:.2f}")
            if "worst" in result:
                line += f", worst {result['worst']:.2f} (sample {result['worst_sample']})"
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
