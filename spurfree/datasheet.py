import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import model as equations
from .modelbench import load
from .noise import BAND_HZ
from .rawfile import read_raw
from .records import model_file
from .worst import extremes, worst

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
DRAWN = ("input_select", "tia_core", "bias", "bus_buffer", "out_switch")
GENERATOR = "python3 -m spurfree.datasheet (make datasheet)"


class DatasheetError(Exception):
    pass


# inputs

def specification(config):
    """Every [[spec]] row of a configuration and the files that it includes, in order."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    rows = []
    if "include" in settings:
        rows += specification(ROOT / settings["include"])
    rows += settings.get("spec", [])
    return rows


def corners(config):
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    found = []
    if "include" in settings:
        found += corners(ROOT / settings["include"])
    return found + settings.get("corner", [])


def values(path, netlists=None):
    """{row: [(where, value)]} of a run's values.csv; netlists, if given, gets {row: netlist}."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make test first")
    table = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            table.setdefault(line["row"], []).append((line["where"], float(line["value"])))
            if netlists is not None:
                if not line.get("netlist"):
                    raise DatasheetError(f"{path} gives no netlist for row {line['row']}")
                netlists[line["row"]] = line["netlist"]
    return table


def report(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make test first")
    return json.loads(path.read_text())


PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:,-?0\.?0*e[-+]?0+)?")


def printed(log):
    """{name: [values]} of the 'name = number' lines of a log, as meas and print write them."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = PRINTED.match(line)
        if match:
            number = NUMBER.fullmatch(match[2])
            found.setdefault(match[1].lower(), []).append(float(number[1]) if number else math.nan)
    return found


def one(found, name, where):
    """The value printed under a name; a name printed twice must agree to print precision."""
    every = found.get(name)
    if not every:
        raise DatasheetError(f"{where} printed no {name}")
    if not all(math.isfinite(value) for value in every):
        raise DatasheetError(f"{where} printed {name} without a number")
    if max(every) - min(every) > 1e-4 * max(abs(value) for value in every):
        raise DatasheetError(f"{where} printed {len(every)} different values of {name}")
    return every[-1]


def commit():
    try:
        head = subprocess.run(
            ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True
        ).stdout.strip()
        dirty = subprocess.run(
            ["git", "status", "--porcelain", "--untracked-files=no"],
            cwd=ROOT,
            capture_output=True,
            text=True,
            check=True,
        ).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def nominal(row):
    """Whether a row is measured once at each of tt, ss and ff, with no conditions or samples of its own."""
    return not row.get("at") and not row.get("samples") and set(row.get("corners", CORNERS)) >= set(CORNERS)


class SignoffRun:
    """The rows and bench logs of one run of ``signoff run signoff/rx.toml``."""

    def __init__(self, folder, rows):
        self.folder = Path(folder)
        self.rows = rows
        self.netlists = {}
        self.measured = values(self.folder / "spec" / "values.csv", self.netlists)

    def row(self, name):
        row = next((row for row in self.rows if row["name"] == name), None)
        if row is None:
            raise DatasheetError(f"signoff/rx.toml has no row {name}")
        found = self.measured.get(name)
        if not found:
            raise DatasheetError(f"row {name} has no values in {self.folder}/spec/values.csv")
        return row, found

    def at_corners(self, name):
        _, found = self.row(name)
        result = []
        for corner in CORNERS:
            here = [value for where, value in found if where == corner]
            if len(here) != 1:
                raise DatasheetError(f"row {name} has {len(here)} values at {corner} in {self.folder}/spec/values.csv")
            result.append(here[0])
        return result

    def printed(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
        if not logs:
            raise DatasheetError(f"{folder} holds no log, so the run lacks the {bench} bench at {corner}")
        found = {}
        for log in logs:
            for name, every in printed(log).items():
                found.setdefault(name, []).extend(every)
        return found

    def figure(self, figure):
        """A figure (BENCH.NAME) at tt, ss and ff, and the row that gives it, from the row's values where
        there is such a row and from the bench's logs where there is none."""
        row = next((row for row in self.rows if row["figure"] == figure and nominal(row)), None)
        if row:
            return self.at_corners(row["name"]), row
        bench, _, name = figure.partition(".")
        return [one(self.printed(bench, corner), name, f"the {bench} bench at {corner} in {self.folder}")
                for corner in CORNERS], None

    def source(self, name):
        row, _ = self.row(name)
        return source(row, self.netlists.get(name))


# judging a row

def judge(row, found):
    """Worst value of a row, where it was, and its margin to the limit that it is nearest."""
    numbers = [value for _, value in found]
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        least, greatest = extremes(numbers)
        value = least if least - low < high - greatest else greatest
        margin = min(least - low, high - greatest)
    elif high is not None:
        value = worst(numbers, higher_is_worse=True)
        margin = high - value
    elif low is not None:
        value = worst(numbers, higher_is_worse=False)
        margin = value - low
    else:
        raise DatasheetError(f"row {row['name']} has no limit")
    where = next(place for place, number in found if number == value)
    return value, where, margin


def caught_by(item):
    """What a faults check item says caught it, without the figure ('spec:f3db', 'lvs')."""
    if item["status"] != "pass":
        return f"not caught ({item['status']})"
    match = re.match(r"caught by (\S+?):?(\s|$)", item["text"])
    if not match:
        raise DatasheetError(f"cannot read what caught fault {item['name']}: {item['text']}")
    return match[1]


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≥ {low:g}" if low is not None else f"≤ {high:g}"


def description(row):
    """The row's words without the trailing source in parentheses, which has a column of its own."""
    return re.sub(r"\s*\([^()]*\)$", "", row["about"])


def source(row, netlist=None):
    """Whether a row's figure comes from the model, the schematic or the extracted layout."""
    if row["figure"].startswith("model."):
        return "model of the schematic" if netlist == "schematic" else "model"
    return "schematic" if netlist == "schematic" else "extracted layout"


def worst_corner(found):
    """The corner of the highest of three values given in the order of CORNERS."""
    return CORNERS[list(found).index(worst(found, higher_is_worse=True))]


def ranking(model, transistors):
    """A sentence for the distortion plot where the model's worst corner is not the transistors'."""
    model_worst, transistors_worst = worst_corner(model), worst_corner(transistors)
    if model_worst == transistors_worst:
        return ""
    return (f" The model's THD at 1 Vpp is worst at {model_worst} and the transistors' at {transistors_worst}, "
            "so the lines give the trend with amplitude and the markers the level at each corner.")


# text

def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule, *map(line, cells[1:]), rule])


def number(value, digits=3):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    places = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{places}f}".replace("-", "−")


# plots

def canvas():
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(6.4, 3.6), dpi=100)


def save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def plot_transimpedance(models, folder, path):
    figure, axes = canvas()
    frequency = np.logspace(6, 9, 400)
    for corner, color in zip(CORNERS, ("C0", "C1", "C2")):
        plot = read_raw(folder / corner / "ac.raw")[0]
        measured = np.real(plot["frequency"])
        keep = (measured >= 1e6) & (measured <= 1e9)
        axes.semilogx(measured[keep], 20 * np.log10(np.abs(plot["v(bus)"][keep])), color=color,
                      label=f"{corner}, extracted layout")
        axes.semilogx(frequency, equations.transimpedance_db(models[corner], frequency), "--",
                      color=color, label=f"{corner}, model")
    axes.axvspan(*BAND_HZ, color="0.9", zorder=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBΩ)")
    axes.set_ylim(30, 66)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    save(figure, path)


def plot_wake(folder, path):
    import matplotlib.pyplot as plt

    figure, (bus, supply) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for corner, color in zip(CORNERS, ("C0", "C1", "C2")):
        plot = read_raw(folder / corner / "powerdown.raw")[0]
        time = np.real(plot["time"]) * 1e6
        bus.plot(time, np.real(plot["v(bus)"]), color=color, linewidth=0.4, label=corner)
        supply.plot(time, np.real(plot["supply_ma"]), color=color, label=corner)
    bus.set_ylabel("bus (V)")
    supply.set_ylabel("supply current (mA)")
    supply.set_xlabel("time (µs)")
    for axes in (bus, supply):
        axes.axvspan(1.0, 5.6, color="0.9", zorder=0)
        axes.grid(True, linewidth=0.3)
    supply.legend(fontsize=8, loc="center right")
    save(figure, path)


def plot_noise(models, path):
    figure, axes = canvas()
    frequency = np.logspace(6, np.log10(2e8), 300)
    for corner in CORNERS:
        density = equations.input_noise_density(models[corner], frequency)
        axes.loglog(frequency, density * 1e12, label=f"{corner}, model")
    axes.axvspan(*BAND_HZ, color="0.9", zorder=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/√Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_distortion(records, transistors, path):
    """The model's amplitude sweeps as lines, and the transistors' THD at 1 Vpp as markers."""
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=100)
    for corner, color in zip(CORNERS, ("C0", "C1", "C2")):
        sweep = records[corner]["sweep"]
        amplitude = [row["vpp"] for row in sweep]
        axes.plot(amplitude, [row["thd_dbc"] for row in sweep], color=color,
                  label=f"THD {corner}, model (make model)")
        if corner == "tt":
            axes.plot(amplitude, [row["hd2_dbc"] for row in sweep], ":", color=color,
                      label="HD2 tt, model (make model)")
            axes.plot(amplitude, [row["hd3_dbc"] for row in sweep], "-.", color=color,
                      label="HD3 tt, model (make model)")
    for corner, color, measured in zip(CORNERS, ("C0", "C1", "C2"), transistors):
        axes.plot([1.0], [measured], "o", color=color, markeredgecolor="k",
                  label=f"THD {corner}, extracted layout (signoff run, thd row)")
    axes.axhline(-36, color="k", linewidth=0.8)
    axes.set_xlabel("output amplitude at the bus (Vpp)")
    axes.set_ylabel("distortion (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper center", bbox_to_anchor=(0.5, -0.16))
    save(figure, path)


def plot_spectrum(record, waveform, path):
    points = waveform.size
    rate = points * equations.F0_HZ / record["periods"]
    amplitude = np.abs(np.fft.rfft(waveform)) * 2 / points
    frequency = np.arange(amplitude.size) * rate / points
    level = 20 * np.log10(amplitude[1:] / amplitude[record["periods"]])

    figure, axes = canvas()
    axes.plot(frequency[1:] / 1e6, level, linewidth=0.4)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-130, 5)
    axes.grid(True, linewidth=0.3)
    save(figure, path)


# the document

DESIGN = """\
spurfree-cmut-rx is one receive channel of a CMUT ultrasound imaging chip in SKY130, built from the
5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5) and the native 5 V NMOS (nfet_05v0_nvt). The selected
element's series switch connects it to a single-ended resistive-feedback transimpedance amplifier,
while the other element is grounded by its shunt switch. The amplifier is a common-source NMOS with a
cascoded PMOS current-source load and a native source follower, closed by one straight res_high_po
resistor with a MIM capacitor across it. A PMOS source follower drives the column bus through an
output-enable transmission gate. The channel has no trim, so every figure is untrimmed."""

PINS = [
    ("ele0, ele1", "analog in", "CMUT element electrodes, 44 pF each plus 1 pF of flip-chip parasitic"),
    ("bus", "analog out", "column bus, 3.2 pF ∥ 310 kΩ"),
    ("sel", "static in, 3.3 V CMOS", "low selects ele0, high selects ele1"),
    ("oe", "static in, 3.3 V CMOS", "high connects the buffer to the bus"),
    ("pd", "static in, 3.3 V CMOS", "high powers the channel down, holds both elements at vss and releases the bus"),
    ("iref", "bias in", "50 µA sunk into the pin"),
    ("vdd, vss", "supply", "3.135 to 3.465 V"),
]


SUPPLY = [
    ("vdd to the bus at 1 MHz", "supply.psr1_db", "dB"),
    ("vdd to the bus at 17.5 MHz", "supply.psr17_db", "dB"),
    ("vdd to the bus at 35 MHz", "supply.psr35_db", "dB"),
    ("vdd to the bus at 52.5 MHz", "supply.psr52_db", "dB"),
    ("vdd to the bus, worst over 17.5 to 52.5 MHz", "supply.psr_band_db", "dB"),
    ("vdd at 35 MHz, referred to the input", "supply.psr35_input_db", "dB(A/V)"),
]
GROUND = [
    ("vss moved against the elements' return", "supply.gnd_db", "dB"),
    ("elements returned to vss", "supply.gnd_local_db", "dB"),
]
CURRENTS = [
    ("35 MHz current in vdd", "thd.ivdd35_mapp", "mA pp"),
    ("35 MHz current in vss", "thd.ivss35_mapp", "mA pp"),
]
OVERLOAD = [
    ("bus within 10 mV of rest after the burst", "overload.overload_ns", "ns"),
    ("bus within 1 mV of rest after the burst", "overload.settle_1mv_ns", "ns"),
    ("highest tia_in", "overload.tia_in_max_v", "V"),
    ("lowest tia_in", "overload.tia_in_min_v", "V"),
    ("highest bus", "overload.bus_max_v", "V"),
    ("lowest bus", "overload.bus_min_v", "V"),
]
CROSSTALK = [("crosstalk onto the bus", "crosstalk.crosstalk_db", "dB")]


def corner_table(run, entries):
    lines = [(label, *(number(value) for value in run.figure(figure)[0]), unit) for label, figure, unit in entries]
    return table(("Figure", *CORNERS, "Unit"), lines)


def row_table(run, names):
    lines = []
    for name in names:
        row, found = run.row(name)
        value, where, margin = judge(row, found)
        lines.append((description(row), limit_text(row), number(value), where, number(margin), row.get("unit", "")))
    return table(("Row", "Limit", "Worst", "Where", "Margin", "Unit"), lines)


def neighbours(run):
    """Supply, ground, supply current, overload and a second channel on the bus, from the signoff run."""
    return [
        "Supply rejection",
        "================",
        "",
        "The supply bench puts 1 V of ac on vdd against the channel's vss and reads the bus, with the "
        "elements at rest. The figures are the bus per volt on vdd. The last line divides the 35 MHz "
        "figure by the transimpedance of the same deck, which gives the element current that makes the "
        f"same signal at the bus. They come from the signoff run above, on the {run.source('psr35')}.",
        "",
        corner_table(run, SUPPLY),
        "",
        row_table(run, ("psr35", "psr_band")),
        "",
        "Ground",
        "======",
        "",
        "The same bench moves the channel's vss by 1 V of ac against the return of the elements and reads "
        "the bus against the channel's vss, as a stage on that ground sees it. It then returns the "
        "elements to the channel's vss and repeats the measurement. The return of the elements must be "
        "the channel's own vss, because any voltage between the two reaches the bus as the first line "
        f"gives. The figures come from the signoff run above, on the {run.source('psr35')}.",
        "",
        corner_table(run, GROUND),
        "",
        "Supply current at full swing",
        "============================",
        "",
        "With 1 Vpp at the bus the channel's current in vdd and in vss has a 35 MHz part, given below "
        "peak to peak. The rails of an array carry it summed over the channels that drive at once, and "
        "their width and decoupling are sized from these figures. They come from the thd bench of the "
        f"signoff run above, on the {run.source('thd')}.",
        "",
        corner_table(run, CURRENTS),
        "",
        "Overload",
        "========",
        "",
        "The overload bench drives the selected element with a burst of five cycles at 35 MHz and ten "
        "times full scale (full scale gives 1 Vpp at the bus). It gives the time from the end of the burst "
        "until the bus stays within 10 mV of its rest level, and within 1 mV, and the extremes that tia_in "
        f"and the bus reach. The figures come from the signoff run above, on the {run.source('overload_ns')}.",
        "",
        corner_table(run, OVERLOAD),
        "",
        row_table(run, ("overload_ns",)),
        "",
        "Two channels on one bus",
        "=======================",
        "",
        "The channels of one column share the bus. The crosstalk bench places two channels on one bus, "
        f"and its figure comes from the signoff run above, on the {run.source('crosstalk_disabled')}.",
        "",
        corner_table(run, CROSSTALK),
        "",
        row_table(run, ("crosstalk_disabled",)),
        "",
    ]


COMPARISON = [
    ("transimpedance at 35 MHz, model", "zt35_db", None, "dBΩ"),
    ("transimpedance at 35 MHz, transistors", "zt35_transistors_db", "ac.zt35_db", "dBΩ"),
    ("model minus transistors", "zt35_error_db", "model.zt35_error_db", "dB"),
    ("upper −3 dB frequency, model", "f3db_mhz", "model.f3db_mhz", "MHz"),
    ("THD at 1 Vpp, long record of the model", "thd_dbc", "model.thd_dbc", "dBc"),
    ("THD at 1 Vpp, channel transient", "thd_transistors_dbc", "thd.thd_dbc", "dBc"),
    ("model minus transistors", "thd_error_db", "model.thd_error_db", "dB"),
    ("spur-free dynamic range, long record", "sfdr_db", None, "dB"),
    ("input-referred noise of the model, 17.5 to 52.5 MHz", "inoise_na", None, "nA"),
    ("output noise of the model at the bus, 17.5 to 52.5 MHz", "vn_uv", None, "µV"),
    ("dynamic range, 1 Vpp over the output noise", "dr_db", "model.dr_db", "dB"),
]


def comparison(run, figures):
    """The model against the transistors, each line from the signoff run's row where one gives the
    figure, and from make model's runs where none does."""
    lines = []
    for label, key, figure, unit in COMPARISON:
        row = next((row for row in run.rows if figure and row["figure"] == figure and nominal(row)), None)
        if row:
            found = run.at_corners(row["name"])
            made = f"signoff run, row {row['name']}"
        else:
            found = [one(figures[corner], key, f"make model at {corner}") for corner in CORNERS]
            made = "make model"
        lines.append((label, *(number(value, 4) for value in found), unit, made))
    return lines


def corner_text(corner):
    parts = [f"{corner['vdd']:g} V", f"{corner['temp']:g} °C"]
    if corner.get("res"):
        parts.append(f"resistors and capacitors {corner['res']}")
    return f"{corner['name']} ({', '.join(parts)})"


def write(arguments):
    # the commit is read before any plot is written, or the plots themselves would mark it changed
    made = commit()
    run = Path(arguments.run)
    folder = Path(arguments.model)
    doc = Path(arguments.doc)
    config = ROOT / "signoff" / "rx.toml"

    rows = specification(config)
    signoff = SignoffRun(run, rows)
    verdict = report(run / "report.json")
    blocks = {block: report(Path(arguments.blocks) / block / "report.json") for block in DRAWN}
    channel = report(Path(arguments.blocks) / "rx_channel" / "report.json")
    channel_values = values(Path(arguments.blocks) / "rx_channel" / "spec" / "values.csv")
    records_path = folder / "records.json"
    if not records_path.is_file():
        raise DatasheetError(f"{records_path} is missing; run make model first")
    records = json.loads(records_path.read_text())
    spread_path = Path(arguments.mismatch) / "summary.json"
    if not spread_path.is_file():
        raise DatasheetError(f"{spread_path} is missing; run make mismatch first")
    spread = json.loads(spread_path.read_text())

    runs = {corner: model_file(folder, corner).parent for corner in CORNERS}
    models = {corner: load(model_file(folder, corner)) for corner in CORNERS}
    figures = {corner: printed(runs[corner] / "command.log") for corner in CORNERS}

    around = neighbours(signoff)
    thd, _ = signoff.figure("thd.thd_dbc")
    model_thd = [next(row["thd_dbc"] for row in records[corner]["sweep"] if row["vpp"] == 1.0) for corner in CORNERS]
    sweep_tt = {row["vpp"]: row for row in records["tt"]["sweep"]}
    comparison_rows = comparison(signoff, figures)

    results = []
    powerdown = []
    for row in rows:
        found = signoff.measured.get(row["name"])
        if not found:
            results.append((description(row), limit_text(row), "not measured", "", "", row.get("unit", ""),
                            source(row)))
            continue
        value, where, margin = judge(row, found)
        kind = " (stretch)" if row.get("stretch") else ""
        results.append((description(row) + kind, limit_text(row), number(value), where, number(margin),
                        row.get("unit", ""), signoff.source(row["name"])))
        if row["figure"].startswith("powerdown."):
            powerdown.append((description(row), limit_text(row), number(value), where, number(margin),
                              row.get("unit", "")))

    parameters = [
        ("open-loop gain, fitted from 10 MHz up", "a0", ""),
        ("drain pole", "drain_pole_mhz", "MHz"),
        ("output pole", "output_pole_mhz", "MHz"),
        ("right-half-plane zero", "zero_mhz", "MHz"),
        ("RF", "rf_ohm", "Ω"),
        ("CF with the feedback path's parasitics, at 35 MHz", "cf_ff", "fF"),
        ("gate capacitance, Cgs + Cgd", "gate_pf", "pF"),
        ("Miller capacitance at low frequency", "miller_pf", "pF"),
        ("Miller pole", "miller_pole_mhz", "MHz"),
        ("series switch on-resistance", "ron_ohm", "Ω"),
        ("element with the switch's capacitance", "element_pf", "pF"),
        ("switch capacitance on tia_in", "input_pf", "pF"),
        ("loop gain at 35 MHz", "t35_db", "dB"),
        ("loop gain at 70 MHz", "t70_db", "dB"),
        ("buffer and output switch gain", "buffer_gain", ""),
        ("buffer and output switch output resistance", "rout_ohm", "Ω"),
        ("their capacitance on the bus", "bus_pf", "pF"),
        ("amplifier noise at 35 MHz", "en_nv", "nV/√Hz"),
        ("RF noise at 35 MHz", "irf_pa", "pA/√Hz"),
        ("series switch noise, 4kT ron", "eswitch_nv", "nV/√Hz"),
        ("buffer's own noise at the bus", "ebuffer_nv", "nV/√Hz"),
        ("core HD2, open loop, at 1 Vpp on the bus", "core_hd2_dbc", "dBc"),
        ("core HD3, open loop", "core_hd3_dbc", "dBc"),
        ("buffer and output switch HD2", "buffer_hd2_dbc", "dBc"),
        ("buffer and output switch HD3", "buffer_hd3_dbc", "dBc"),
    ]
    def corner_rows(names):
        return [(label, *(number(one(figures[corner], key, f"make model at {corner}"), 4) for corner in CORNERS),
                 unit) for label, key, unit in names]

    spread_rows = []
    for figure, label in (("thd_dbc", "THD at 35 MHz, 1 Vpp"), ("zt35_db", "transimpedance at 35 MHz")):
        for corner, result in spread[figure].items():
            worst_text = (f"{number(result['worst'])} (sample {result['worst_sample']})"
                          if "worst" in result else "")
            spread_rows.append((label, corner, str(result["samples"]), number(result["mean"]),
                                number(result["sigma"], 2), f"{number(result['least'])} to "
                                f"{number(result['greatest'])}", worst_text))

    faults = []
    for name, check in (("rx", verdict), *blocks.items(), ("rx_channel", channel)):
        for item in check["checks"].get("faults", {}).get("items", []):
            faults.append((item["name"], f"signoff/{name}.toml", caught_by(item)))

    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    areas = {}
    for block, found in blocks.items():
        areas[block] = found["figures"].get(f"{block}.area_um2")
        if areas[block] is None:
            raise DatasheetError(f"the {block} run has no area figure")
    channel_area = channel["figures"].get("rx_channel.area_um2")
    if channel_area is None:
        raise DatasheetError("the rx_channel run has no area figure")
    drawn_zt35 = channel_values.get("drawn_zt35")
    if not drawn_zt35:
        raise DatasheetError("the rx_channel run has no drawn_zt35 row")
    layout = [
        ".. figure:: rx_channel_layout.png",
        "",
        f"   rx_channel as drawn by layout/rx_channel.py, {number(channel_area, 5)} µm², "
        f"SIGNOFF {channel['verdict']} (make picture).",
        "",
    ]
    for block in DRAWN:
        layout += [
            f".. figure:: {block}_layout.png",
            "",
            f"   {block} as drawn by layout/{block}.py, {number(areas[block], 5)} µm², "
            f"SIGNOFF {blocks[block]['verdict']} alone (make picture).",
            "",
        ]


    lines = [
        f".. generated by {GENERATOR} from the runs that it names; edit the generator, not this file",
        "",
        "================================",
        "spurfree-cmut-rx receive channel",
        "================================",
        "",
        DESIGN,
        "",
        "Pins",
        "====",
        "",
        table(("Pin", "Direction", "Function"), PINS),
        "",
        "Operating conditions",
        "====================",
        "",
        "The channel runs from one supply of 3.135 to 3.465 V over 0 to 85 °C and takes 50 µA into iref. "
        "Each element is a current source across 44 pF with 1 pF of flip-chip parasitic, and the bus "
        "carries 3.2 pF ∥ 310 kΩ. The corners of sign-off are "
        + ", ".join(corner_text(corner) for corner in corners(config))
        + ". The mismatch rows take 8 samples of fixed seed at each corner.",
        "",
        "Results",
        "=======",
        "",
        f"The table is read from ``signoff run signoff/rx.toml`` ({run}/spec/values.csv) of {made}, whose "
        f"verdict was SIGNOFF {verdict['verdict']}. Every transistor figure simulates the five drawn blocks "
        "extracted from their layout, with the parallel fingers of each extraction merged into one device "
        "(make extract), and the wires between blocks as extracted from the drawn channel (make wires). "
        "The model figures come from the model bench of the same run. The worst value and its margin are "
        "taken over every corner and sample, and a negative margin is a miss.",
        "",
        table(("Row", "Limit", "Worst", "Where", "Margin", "Unit", "Source"), results),
        "",
        "A longer mismatch run (make mismatch) takes the thd and ac benches through "
        f"{spread['thd_dbc']['ss']['samples']} fixed-seed samples at ss and at ff "
        f"(``signoff sim signoff/rx.toml BENCH --corner C --samples N``, {arguments.mismatch}) of {made}, "
        "on the extracted blocks. CI keeps the locked 8 samples.",
        "",
        table(("Figure", "Corner", "Samples", "Mean", "σ", "Range", "Worst"), spread_rows),
        "",
        *around,
        "Power-down",
        "==========",
        "",
        "With pd high both series switches are open and both shunt switches closed, so both elements are "
        "held at vss, and the bus is released as with oe low. The bias block opens the iref pin from its "
        "diode and clamps the mirror gate line to vss, so the chip's reference source rises to its "
        "compliance and stops, and it pulls the PMOS bias lines to vdd. A PMOS header on the native "
        "follower's drain and a small pull-down on tia_out hold the amplifier off. When pd falls, the "
        "filters of the bias lines set the wake-up. The powerdown bench runs the channel, raises pd while "
        "another driver holds the bus through 10 kΩ at four levels between the rails, and lowers it again, "
        "with iref fed from a PMOS mirror on vdd. Its rows, from the signoff run above on the "
        f"{signoff.source('wake')}:",
        "",
        table(("Row", "Limit", "Worst", "Where", "Margin", "Unit"), powerdown),
        "",
        ".. figure:: wake.png",
        "",
        "   Bus and supply current of the powerdown bench in the signoff run above, on the "
        f"{signoff.source('wake')}, at tt, ss and ff, pd high over the shaded span. The element carries "
        "100 µA at 35 MHz throughout.",
        "",
        "Each drawn block is also judged alone by ``signoff run signoff/BLOCK.toml`` of the same commit: "
        "zero DRC errors, an LVS match and a row of its own on the extracted block (Layout).",
        "",
        "Model",
        "=====",
        "",
        "The model solves the closed loop. The amplifier's gain A(s) holds its low-frequency gain, the "
        "drain pole, an output pole and the right-half-plane zero of the Cgd feed-forward. The feedback "
        "factor holds RF and CF, the element through the series switch's on-resistance, and the gate "
        "capacitance, whose Miller part falls past its own pole. The buffer and output switch are a gain "
        "behind an output resistance into the bus load. Noise is the amplifier's voltage density across the "
        "node admittance, RF's and the switch's thermal noise and the buffer's own density at the bus. A "
        "harmonic made in the core is divided by one plus the loop gain at its own frequency, and the "
        "buffer's own harmonics add at the bus as phasors.",
        "",
        "Every parameter is taken in the same run and at the same corner from block simulations: the "
        "extracted core's open-loop two-port with the bus buffer, output switch and bias in place, the "
        "switch's two-port, .noise of the core, and a 35 MHz transient of the core with its input driven "
        "for 1 Vpp at the bus. Nothing is fitted to the whole channel. The parameters are read from "
        "``signoff sim signoff/rx.toml model --corner C`` (make model) of "
        f"{made}, as are the comparison's lines that name make model. A line that a row of the signoff run "
        "also gives is taken from that run. The long records are "
        f"{records['tt']['points']} points over {records['tt']['periods']} "
        f"periods of 35 MHz with the model's noise drawn from seed {records['tt']['seed']} "
        "(``python3 -m spurfree.records``, make model).",
        "",
        table(("Model against transistors", *CORNERS, "Unit", "Run"), comparison_rows),
        "",
        table(("Parameter", *CORNERS, "Unit"), corner_rows(parameters)),
        "",
        "Curves",
        "======",
        "",
        ".. figure:: transimpedance.png",
        "",
        "   Transimpedance from ele0 to the bus at tt, ss and ff: the ac bench of the signoff run above on "
        f"the {signoff.source('zt35')} (solid) and the model of make model (dashed). The band is shaded.",
        "",
        ".. figure:: input_noise.png",
        "",
        "   Input-referred noise current density of the model at tt, ss and ff (make model).",
        "",
        ".. figure:: distortion.png",
        "",
        "   THD at 35 MHz against the amplitude at the bus. The lines are long records of the model "
        "(make model), with HD2 and HD3 at tt. The markers are the thd row of the signoff run above at "
        f"1 Vpp on the {signoff.source('thd')}, "
        + ", ".join(f"{number(value)} dBc at {corner}" for corner, value in zip(CORNERS, thd))
        + ". The model scales each stage's harmonics from those measured at 1 Vpp, as a weak nonlinearity, "
        f"so it says nothing about clipping. At 1.5 Vpp and tt it gives {number(sweep_tt[1.5]['thd_dbc'])} dBc."
        + ranking(model_thd, thd),
        "",
        ".. figure:: spectrum.png",
        "",
        "   Spectrum of the model's long record at tt and 1 Vpp (make model), with a spur-free dynamic "
        f"range of {number(records['tt']['sfdr_db'])} dB. The model's THD and dynamic range at tt are in the "
        "comparison above.",
        "",
        "Layout",
        "======",
        "",
        "The channel is one cell, rx_channel, which places the five blocks and draws the wires between "
        "them as straight runs (layout/rx_channel.py). The column bus, vss and vdd run through it from its "
        "bottom edge to its top edge, so channels stacked in one column connect by abutment. It is judged "
        f"by ``signoff run signoff/rx_channel.toml`` of the same commit (SIGNOFF {channel['verdict']}): zero "
        "DRC errors, an LVS match of the whole channel, the lef check of its abstract (make abstract) and "
        "the transimpedance at 35 MHz on its flat extraction, "
        + ", ".join(f"{number(value)} dBΩ at {where}" for where, value in drawn_zt35)
        + ". The wire capacitances between blocks in circuits/rx_channel.spice come from that extraction "
        "(make wires).",
        "",
        "Every block is drawn by a gdstk script of its own and judged alone by "
        "``signoff run signoff/BLOCK.toml``, whose areas and verdicts are those below. The five take "
        f"{number(sum(areas.values()), 5)} µm² without the wiring between them.",
        "",
        *layout,
        "Planted faults",
        "==============",
        "",
        "Each fault is a patch applied to a copy of the project by the faults check of its configuration, "
        "in the runs named above.",
        "",
        table(("Fault", "Configuration", "Caught by"), faults),
        "",
        "Not covered",
        "===========",
        "",
        "The channel holds no clocked or synthesised logic, so the logic parts of the check (self-checking "
        "bench, reset test in Icarus, OpenROAD flow and logic fault) do not apply. The crossings of "
        "process, supply, temperature and passives outside the three corners run with make crossings, "
        "outside CI, and the design notes hold their results. The items still open in signoff/pending "
        "at this commit are:",
        "",
    ]
    for line in pending:
        if line.strip():
            key, _, reason = line.partition(" ")
            lines.append(f"- ``{key}``: {reason.strip()}")
    lines.append("")

    # the text is made before the first plot is written, so a run that lacks a figure leaves doc/ as it was
    plot_transimpedance(models, run / "spec" / "ac", doc / "transimpedance.png")
    plot_noise(models, doc / "input_noise.png")
    plot_distortion(records, thd, doc / "distortion.png")
    plot_spectrum(records["tt"], np.load(folder / "spectrum-tt.npy"), doc / "spectrum.png")
    plot_wake(run / "spec" / "powerdown", doc / "wake.png")

    (doc / "datasheet.rst").write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m spurfree.datasheet")
    parser.add_argument("--run", default="build/signoff/rx", help="folder of signoff run signoff/rx.toml")
    parser.add_argument("--blocks", default="build/signoff", help="folder of each drawn block's signoff run")
    parser.add_argument("--model", default="build/model", help="folder of make model")
    parser.add_argument("--mismatch", default="build/mismatch", help="folder of make mismatch")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args(argv)
    try:
        write(arguments)
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"spurfree.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {Path(arguments.doc) / 'datasheet.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
