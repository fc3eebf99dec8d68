import argparse
import cmath
import math
import sys
from dataclasses import dataclass

import numpy as np

from .harmonics import CoherenceError, carried, phasors, relative, thd_of
from .post import raw_path
from .rawfile import RawFileError, read_raw

F0_HZ = 35e6
PERIODS = 14
ORDER = 5
TRACED = (2, 3)

# the signal path as the harmonics bench writes it
NODES = (
    ("tia_in", "v(xdut.tia_in)"),
    ("d", "v(xdut.xtia.d)"),
    ("tia_out", "v(xdut.tia_out)"),
    ("buf", "v(xdut.buf)"),
    ("bus", "v(bus)"),
)
STAGES = ("mcs", "follower", "buffer", "out_switch")

# the transient's fundamental ratio of every stage came within 0.11 db and 0.3 degrees of its
# ac gain at tt, ss and ff (the mcs stage, which compresses most). a wrong sign or a swapped
# node is off by far more, and 5 degrees of error on a carried hd2 2 db above the own one
# moves the own one by under 1 db
GAIN_TOLERANCE_DB = 0.5
PHASE_TOLERANCE_DEG = 5.0

FREQUENCY_TOLERANCE = 1e-6


class TraceError(Exception):
    pass


@dataclass(frozen=True)
class Node:
    name: str
    lines: dict[int, complex]

    @property
    def vpp(self):
        return 2.0 * abs(self.lines[1])

    def hd_dbc(self, order):
        return decibels(relative(self.lines)[order])

    @property
    def thd_dbc(self):
        return thd_of(relative(self.lines))


@dataclass(frozen=True)
class Stage:
    name: str
    source: str
    target: str
    gains: dict[int, complex]
    ratio: complex
    own: dict[int, complex]
    passed: dict[int, complex]

    @property
    def gain_error_db(self):
        return 20.0 * math.log10(abs(self.ratio) / abs(self.gains[1]))

    @property
    def gain_error_deg(self):
        return degrees(self.ratio / self.gains[1])

    def own_dbc(self, order):
        return decibels(self.own[order])

    def own_deg(self, order):
        return degrees(self.own[order])

    def passed_dbc(self, order):
        return decibels(self.passed[order])

    def own_against_passed_deg(self, order):
        return degrees(self.own[order] / self.passed[order])


def decibels(ratio):
    with np.errstate(divide="ignore"):
        return float(20.0 * np.log10(abs(ratio)))


def degrees(value):
    return math.degrees(cmath.phase(value))


def only_plot(path, scale):
    plots = [plot for plot in read_raw(path) if plot.variables[0] == scale]
    if len(plots) != 1:
        raise TraceError(f"{path}: needs exactly one plot over {scale}, found {len(plots)}")
    return plots[0]


def at_harmonics(frequency, response, f0, orders, label):
    frequency = np.real(np.asarray(frequency))
    values = {}
    for order in orders:
        target = order * f0
        index = np.flatnonzero(np.abs(frequency - target) <= FREQUENCY_TOLERANCE * target)
        if index.size != 1:
            raise TraceError(f"{label}: no single ac point at {target / 1e6:.6g} MHz")
        values[order] = complex(response[index[0]])
    return values


def trace(time, waveforms, frequency, responses, f0=F0_HZ, periods=PERIODS, order=ORDER,
          nodes=NODES, stages=STAGES):
    """Harmonics of every node and what every stage adds beyond the harmonics of its input
    carried through its own linear gain, from one coherent record and one ac sweep."""
    if len(stages) != len(nodes) - 1:
        raise TraceError(f"{len(nodes)} nodes need {len(nodes) - 1} stages, not {len(stages)}")
    traced = [n for n in TRACED if n <= order]
    found = {}
    for name, vector in nodes:
        lines, _ = phasors(time, waveforms[vector], f0, periods, order)
        found[name] = Node(name, lines)

    result = []
    for stage, (source, source_vector), (target, target_vector) in zip(stages, nodes, nodes[1:]):
        gain = np.asarray(responses[target_vector]) / np.asarray(responses[source_vector])
        gains = at_harmonics(frequency, gain, f0, [1, *traced], f"stage {stage}")
        lines_in, lines_out = found[source].lines, found[target].lines
        ratio = lines_out[1] / lines_in[1]

        # the input's harmonic through the stage, in the frame of the output's fundamental
        at_input, at_output = relative(lines_in), relative(lines_out)
        passed = {n: carried(at_input[n], n, ratio, gains[n]) for n in traced}
        own = {n: at_output[n] - passed[n] for n in traced}
        result.append(Stage(stage, source, target, gains, ratio, own, passed))
    return [found[name] for name, _ in nodes], result


def check(stages, gain_tolerance_db=GAIN_TOLERANCE_DB, phase_tolerance_deg=PHASE_TOLERANCE_DEG):
    for stage in stages:
        # written as not within, so a nan from a zero gain fails too
        if not (abs(stage.gain_error_db) <= gain_tolerance_db
                and abs(stage.gain_error_deg) <= phase_tolerance_deg):
            raise TraceError(
                f"stage {stage.name} ({stage.source} to {stage.target}): the transient's ratio "
                f"{abs(stage.ratio):.4g} at {degrees(stage.ratio):.1f} degrees disagrees with "
                f"the ac gain {abs(stage.gains[1]):.4g} at {degrees(stage.gains[1]):.1f} degrees "
                f"by {stage.gain_error_db:.2f} dB and {stage.gain_error_deg:.1f} degrees"
            )


def load(tran_path, ac_path, f0=F0_HZ, periods=PERIODS, order=ORDER, nodes=NODES, stages=STAGES):
    transient = only_plot(tran_path, "time")
    sweep = only_plot(ac_path, "frequency")
    if not sweep.complex:
        raise TraceError(f"{ac_path}: the ac plot is not complex")
    vectors = [vector for _, vector in nodes]
    waveforms = {vector: transient[vector] for vector in vectors}
    responses = {vector: sweep[vector] for vector in vectors}
    found, traced = trace(transient["time"], waveforms, sweep["frequency"], responses,
                          f0, periods, order, nodes, stages)
    check(traced)
    return found, traced


def tables(nodes, stages):
    orders = sorted(stages[0].own)
    lines = [f"{'node':<10}{'vpp (V)':>10}" + "".join(f"{f'HD{n} (dBc)':>12}" for n in orders)
             + f"{'THD (dBc)':>12}"]
    for node in nodes:
        lines.append(f"{node.name:<10}{node.vpp:>10.4f}"
                     + "".join(f"{node.hd_dbc(n):>12.2f}" for n in orders)
                     + f"{node.thd_dbc:>12.2f}")
    lines.append("")

    lines.append(f"{'stage':<12}{'from':<9}{'to':<9}{'ac gain at f0':>22}{'transient - ac':>22}")
    for stage in stages:
        gain = stage.gains[1]
        lines.append(f"{stage.name:<12}{stage.source:<9}{stage.target:<9}"
                     f"{abs(gain):>10.4f} {degrees(gain):>7.1f} deg"
                     f"{stage.gain_error_db:>12.3f} dB {stage.gain_error_deg:>5.2f} deg")
    lines.append("")

    # own and carried in dbc of the stage's output, phases in its fundamental's frame
    lines.append(f"{'stage':<12}{'order':>6}{'own (dBc)':>12}{'own (deg)':>12}"
                 f"{'carried (dBc)':>16}{'carried (deg)':>16}{'own - carried (deg)':>22}")
    for stage in stages:
        for n in orders:
            lines.append(f"{stage.name:<12}{n:>6}{stage.own_dbc(n):>12.2f}{stage.own_deg(n):>12.1f}"
                         f"{stage.passed_dbc(n):>16.2f}{degrees(stage.passed[n]):>16.1f}"
                         f"{stage.own_against_passed_deg(n):>22.1f}")
    return "\n".join(lines)


def figures(nodes, stages):
    result = []
    for node in nodes:
        result.append((f"{node.name}_vpp_v", node.vpp))
        result += [(f"{node.name}_hd{n}_dbc", node.hd_dbc(n)) for n in sorted(stages[0].own)]
        result.append((f"{node.name}_thd_dbc", node.thd_dbc))
    for stage in stages:
        result.append((f"{stage.name}_gain_error_db", stage.gain_error_db))
        result.append((f"{stage.name}_gain_error_deg", stage.gain_error_deg))
        for n in sorted(stage.own):
            result.append((f"{stage.name}_own_hd{n}_dbc", stage.own_dbc(n)))
            result.append((f"{stage.name}_own_hd{n}_deg", stage.own_deg(n)))
            result.append((f"{stage.name}_carried_hd{n}_dbc", stage.passed_dbc(n)))
            result.append((f"{stage.name}_own_carried_hd{n}_deg", stage.own_against_passed_deg(n)))
    return result


def parser():
    main = argparse.ArgumentParser(prog="python3 -m spurfree.trace")
    main.add_argument("--tran", required=True, help="linearized transient of every node")
    main.add_argument("--ac", required=True, help="ac of every node at f0, 2 f0 and 3 f0")
    main.add_argument("--f0", type=float, default=F0_HZ)
    main.add_argument("--periods", type=int, default=PERIODS)
    main.add_argument("--order", type=int, default=ORDER)
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        nodes, stages = load(raw_path(arguments.tran), raw_path(arguments.ac),
                             arguments.f0, arguments.periods, arguments.order)
        found = figures(nodes, stages)
        for name, value in found:
            if not math.isfinite(value):
                raise TraceError(f"{name} came out as {value}")
    except (RawFileError, CoherenceError, TraceError, OSError) as error:
        print(f"spurfree.trace: {error}", file=sys.stderr)
        return 1

    print(tables(nodes, stages))
    print()
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
