import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .budget import budget, density, switch_thermal_power
from .extract import ExtractionError, switch_devices
from .harmonics import harmonics, phasors
from .noise import input_noise_na
from .rawfile import RawFileError, read_raw


class PostError(Exception):
    pass


def raw_path(name):
    path = Path(name)
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and run_folder:
        path = Path(run_folder) / path
    return path


def find_plot(path, scale, vector):
    plots = [plot for plot in read_raw(path) if plot.variables[0] == scale and vector in plot]
    if len(plots) != 1:
        found = "none" if not plots else ", ".join(f"'{plot.name}'" for plot in plots)
        raise PostError(f"{path}: needs exactly one plot over {scale} with {vector}, found {found}")
    return plots[0]


def thd(arguments):
    path = raw_path(arguments.raw)
    plot = find_plot(path, "time", arguments.node.lower())
    result = harmonics(
        plot["time"], plot[arguments.node], arguments.f0, arguments.periods, arguments.order
    )
    figures = {"thd_dbc": result.thd_dbc}
    figures.update({f"hd{n}_dbc": level for n, level in result.levels_dbc.items()})
    figures["vpp_v"] = result.vpp

    # peak to peak of the f0 part of each current, in ma
    for name, vector in arguments.current or []:
        lines, _ = phasors(plot["time"], plot[vector], arguments.f0, arguments.periods, 2)
        figures[name] = 2e3 * abs(lines[1])
    return figures


def corner_temperature(arguments):
    if arguments.temp is not None:
        return arguments.temp
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise PostError("no temperature: give --temp or set SIGNOFF_TEMP")
    return float(value)


def noise(arguments):
    path = raw_path(arguments.raw)
    plot = find_plot(path, "frequency", "inoise_spectrum")
    if arguments.switch is None:
        return {"inoise_na": input_noise_na(plot["frequency"], density(plot, "inoise_spectrum"))}
    if arguments.switch_raw is None:
        raise PostError("--switch needs --switch-raw")

    transfer = find_plot(raw_path(arguments.switch_raw), "frequency", "v(bus)")
    frequency = transfer["frequency"]

    # the first point is at low frequency, where the element is open and only ron is across the probe
    if frequency[0] > 10e3:
        raise PostError(f"switch transfer starts at {frequency[0]:.6g} Hz, above 10 kHz")
    ron = float(np.real(transfer["v(ele0)"][0] - transfer[arguments.node][0]))
    power = switch_thermal_power(
        plot["frequency"], frequency, transfer["v(bus)"], ron, corner_temperature(arguments)
    )
    switch = arguments.switch
    if arguments.switch_cell:
        cells = raw_path(arguments.cells).read_text()
        first, second = arguments.between
        switch = [f"{arguments.switch}.{name}"
                  for name in switch_devices(cells, arguments.switch_cell, first, second)]
    result = budget(plot, switch, power)
    label = switch if isinstance(switch, str) else f"{arguments.switch} ({len(switch)} devices)"

    for device, share in sorted(result.devices.items(), key=lambda item: -item[1]):
        print(f"noise of {device}: {share:.4g} nA")
    for device in result.dropped:
        print(f"noise of {device}: negative in the kit model, counted as zero")
    if result.switch_corrected:
        print(
            f"noise of {label}: {result.switch_reported_na:.4g} nA in the kit model, "
            "replaced by 4kT/ron"
        )
    return {
        "inoise_na": result.total_na,
        "inoise_kit_na": result.reported_na,
        "switch_na": result.switch_used_na,
        "switch_thermal_na": result.switch_thermal_na,
        "switch_corrected": float(result.switch_corrected),
        "switch_ron_ohm": ron,
    }


def function(arguments):
    path = raw_path(arguments.raw)
    plot = find_plot(path, "time", arguments.node.lower())
    time = np.asarray(plot["time"])
    values = np.asarray(plot[arguments.node])
    figures = []
    for start, stop in arguments.window:
        periods = round((stop - start) * arguments.f0)
        if abs(periods - (stop - start) * arguments.f0) > 1e-6 * periods or periods < 1:
            raise PostError(f"window {start:.6g} to {stop:.6g} s is not a whole number of periods")
        inside = (time >= start * (1 - 1e-9)) & (time <= stop * (1 + 1e-9))
        if not inside.any() or time[inside][0] > start + 1e-12 or time[inside][-1] < stop - 1e-12:
            raise PostError(f"record does not cover the window {start:.6g} to {stop:.6g} s")
        result = harmonics(time[inside], values[inside], arguments.f0, periods, 2)
        figures.append(20 * math.log10(result.fundamental / arguments.amplitude))
    return [("zt_db", value) for value in figures]


def wake(arguments):
    path = raw_path(arguments.raw)
    plot = find_plot(path, "time", arguments.node.lower())
    time = np.asarray(plot["time"])
    values = np.asarray(plot[arguments.node])
    step = (time[-1] - time[0]) / (time.size - 1)
    length = round(arguments.periods / arguments.f0 / step)
    stride = round(arguments.stride / step)
    first = int(np.searchsorted(time, arguments.edge - step / 2))
    if first + length > time.size or stride < 1:
        raise PostError("record ends before the first window after the edge")

    # dc and 35 mhz transimpedance in sliding windows of whole periods
    ends, levels, gains = [], [], []
    for start in range(first, time.size - length + 1, stride):
        window = slice(start, start + length + 1)
        result = harmonics(time[window], values[window], arguments.f0, arguments.periods, 2)
        ends.append(time[start + length])
        levels.append(result.dc)
        gains.append(20 * math.log10(result.fundamental / arguments.amplitude))
    ends, levels, gains = np.array(ends), np.array(levels), np.array(gains)

    # settled from the first window after which every window stays inside its tolerance
    def settled(outside):
        if outside[-1]:
            raise PostError("the last window is outside its own tolerance")
        late = np.flatnonzero(outside)
        index = 0 if late.size == 0 else late[-1] + 1
        if index >= len(ends) - arguments.hold:
            raise PostError("the record ends before the wake-up holds")
        return (ends[index] - arguments.edge) * 1e6

    dc_us = settled(np.abs(levels - levels[-1]) > arguments.dc_tolerance)
    gain_us = settled(np.abs(gains - gains[-1]) > arguments.gain_tolerance)
    return {
        "wake_us": max(dc_us, gain_us),
        "wake_dc_us": dc_us,
        "wake_zt_us": gain_us,
        "zt_final_db": float(gains[-1]),
    }


SETTLING = (("overload_ns", 10e-3), ("settle_1mv_ns", 1e-3))


def settled_after(time, deviation, tolerance, stop, hold):
    """Seconds from stop until the deviation stays within the tolerance to the end of the record."""
    outside = np.flatnonzero((np.abs(deviation) > tolerance) & (time >= stop))
    if outside.size == 0:
        instant = stop
    elif outside[-1] == time.size - 1:
        raise PostError(f"the bus is still more than {tolerance * 1e3:g} mV from rest at the end of the record")
    else:
        # crossing of the band's edge between the last sample outside and the next
        last = outside[-1]
        before, after = deviation[last], deviation[last + 1]
        edge = tolerance if before > 0 else -tolerance
        fraction = (before - edge) / (before - after)
        instant = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - instant < hold:
        raise PostError(
            f"the record ends {(time[-1] - instant) * 1e9:.4g} ns after the bus comes within "
            f"{tolerance * 1e3:g} mV, short of the {hold * 1e9:.4g} ns that it must hold"
        )
    return instant - stop


def overload(arguments):
    path = raw_path(arguments.raw)
    plot = find_plot(path, "time", arguments.node.lower())
    time = np.asarray(plot["time"])
    bus = np.asarray(plot[arguments.node])
    tia_in = np.asarray(plot[arguments.input])
    start = arguments.start
    stop = start + arguments.cycles / arguments.f0
    if np.any(np.diff(time) <= 0):
        raise PostError("time axis does not increase")
    if time[0] > start - arguments.rest or time[-1] <= stop:
        raise PostError(
            f"record from {time[0]:.6g} to {time[-1]:.6g} s does not cover the rest before the "
            f"burst and its end at {stop:.6g} s"
        )

    # resting level before the burst
    resting = (time >= start - arguments.rest) & (time < start)
    level = float(np.mean(bus[resting]))

    # a level that moves by a tenth of the finest band would shift that figure
    finest = min(tolerance for _, tolerance in SETTLING)
    drift = float(np.ptp(bus[resting]))
    if drift > 0.1 * finest:
        raise PostError(f"the bus moves by {drift * 1e3:.3g} mV before the burst, so it has no resting level")

    figures = {name: settled_after(time, bus - level, tolerance, stop, arguments.hold) * 1e9
               for name, tolerance in SETTLING}

    # extremes during the burst
    burst = (time >= start) & (time <= stop)
    figures.update({
        "tia_in_max_v": float(np.max(tia_in[burst])),
        "tia_in_min_v": float(np.min(tia_in[burst])),
        "bus_max_v": float(np.max(bus[burst])),
        "bus_min_v": float(np.min(bus[burst])),
        "bus_rest_v": level,
    })
    return figures


def parser():
    main = argparse.ArgumentParser(prog="python3 -m spurfree.post")
    commands = main.add_subparsers(dest="command", required=True)

    harmonic = commands.add_parser("thd", help="harmonics of a coherent transient")
    harmonic.add_argument("--raw", required=True)
    harmonic.add_argument("--node", required=True)
    harmonic.add_argument("--f0", type=float, required=True)
    harmonic.add_argument("--periods", type=int, required=True)
    harmonic.add_argument("--order", type=int, default=5)
    harmonic.add_argument("--current", nargs=2, action="append", metavar=("NAME", "VECTOR"),
                          help="prints NAME, the peak to peak of VECTOR at f0 in mA")
    harmonic.set_defaults(measure=thd)

    spectrum = commands.add_parser("noise", help="input noise integrated over the band")
    spectrum.add_argument("--raw", required=True)
    spectrum.add_argument("--switch-raw")
    spectrum.add_argument("--switch", help="instance path of the selected series switch, or of its block with --switch-cell")
    spectrum.add_argument("--switch-cell", help="subcircuit whose devices between the --between nets are the switch")
    spectrum.add_argument("--between", nargs=2, default=("ele0", "tia_in"), help="the switch's nets in that subcircuit")
    spectrum.add_argument("--cells", default="cells.spice", help="the run's cells, schematic or extracted")
    spectrum.add_argument("--node", default="v(xdut.tia_in)", help="switch terminal on the amplifier side")
    spectrum.add_argument("--temp", type=float, help="degrees C, else SIGNOFF_TEMP")
    spectrum.set_defaults(measure=noise)
    selection = commands.add_parser("function", help="transimpedance in windows of a transient")
    selection.add_argument("--raw", required=True)
    selection.add_argument("--node", required=True)
    selection.add_argument("--f0", type=float, required=True)
    selection.add_argument("--amplitude", type=float, required=True, help="element current, A peak")
    selection.add_argument("--window", type=float, nargs=2, action="append", required=True)
    selection.set_defaults(measure=function)

    woken = commands.add_parser("wake", help="time from pd falling to a settled bus and gain")
    woken.add_argument("--raw", required=True)
    woken.add_argument("--node", required=True)
    woken.add_argument("--f0", type=float, required=True)
    woken.add_argument("--amplitude", type=float, required=True, help="element current, A peak")
    woken.add_argument("--edge", type=float, required=True, help="time at which pd falls, s")
    woken.add_argument("--periods", type=int, required=True, help="periods of f0 in a window")
    woken.add_argument("--stride", type=float, default=50e-9, help="step between windows, s")
    woken.add_argument("--dc-tolerance", type=float, default=10e-3, help="V")
    woken.add_argument("--gain-tolerance", type=float, default=0.5, help="dB")
    woken.add_argument("--hold", type=int, default=20, help="windows that must follow the settled one")
    woken.set_defaults(measure=wake)

    burst = commands.add_parser("overload", help="recovery of the bus after a burst")
    burst.add_argument("--raw", required=True)
    burst.add_argument("--node", required=True)
    burst.add_argument("--input", required=True, help="vector of tia_in")
    burst.add_argument("--start", type=float, required=True, help="time at which the burst starts, s")
    burst.add_argument("--f0", type=float, required=True)
    burst.add_argument("--cycles", type=int, required=True, help="periods of f0 in the burst")
    burst.add_argument("--rest", type=float, default=200e-9, help="time before the burst for the resting level, s")
    burst.add_argument("--hold", type=float, default=500e-9, help="time that the bus must stay settled, s")
    burst.set_defaults(measure=overload)
    return main


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = arguments.measure(arguments)
        figures = list(figures.items() if isinstance(figures, dict) else figures)
        for name, value in figures:
            if not math.isfinite(value):
                raise PostError(f"{name} came out as {value}")
    except (RawFileError, PostError, ExtractionError, ValueError, OSError) as error:
        print(f"spurfree.post {arguments.command}: {error}", file=sys.stderr)
        return 1

    # print only once every figure is known, so a failure leaves no partial set
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
