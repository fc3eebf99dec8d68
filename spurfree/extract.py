import math
import re

import numpy as np

from .budget import BOLTZMANN, contributions
from .harmonics import carried, phasors, relative
from .model import F0_HZ, Buffer, Distortion, Loop, Noise, bus_load_impedance, laplace

# the amplifier is fitted above the bias lines' doublet near 0.5 mhz and below 1 ghz
GAIN_BAND_HZ = (10e6, 1e9)
BUFFER_BAND_HZ = (17.5e6, 52.5e6)
SCALE_HZ = 100e6


class ExtractionError(ValueError):
    pass


def rational_fit(frequency, response, numerator, denominator, iterations=10):
    """N(s) / D(s) with D(0) = 1, by Levy's linearised least squares, reweighted by the last
    denominator (Sanathanan and Koerner) for an error relative to the response."""
    x = laplace(frequency) / (2 * np.pi * SCALE_HZ)
    response = np.asarray(response, dtype=complex)
    weight = 1 / np.abs(response)
    for _ in range(iterations):
        columns = [x**k for k in range(numerator + 1)]
        columns += [-response * x**k for k in range(1, denominator + 1)]
        matrix = np.array(columns).T * weight[:, None]
        target = response * weight
        solution, *_ = np.linalg.lstsq(
            np.vstack([matrix.real, matrix.imag]),
            np.concatenate([target.real, target.imag]),
            rcond=None,
        )
        top = solution[: numerator + 1]
        bottom = np.concatenate([[1.0], solution[numerator + 1 :]])
        weight = 1 / np.abs(np.polyval(bottom[::-1], x) * response)
    return top, bottom


def roots_hz(coefficients):
    """Roots of a polynomial in s / (2 pi SCALE_HZ), lowest power first, in hertz."""
    return np.roots(coefficients[::-1]) * SCALE_HZ


def at(frequency, values, target):
    """Value at target, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] * (1 - 1e-9) <= target <= frequency[-1] * (1 + 1e-9):
        raise ExtractionError(f"{target:.4g} Hz is outside the run's {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    values = np.asarray(values)
    position = np.log(frequency)
    real = np.interp(math.log(target), position, values.real)
    if not np.iscomplexobj(values):
        return float(real)
    return complex(real, np.interp(math.log(target), position, values.imag))


def inside(frequency, band):
    mask = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if mask.sum() < 8:
        raise ExtractionError(f"fewer than 8 points between {band[0]:.3g} and {band[1]:.3g} Hz")
    return mask


class TwoPort:
    """The core in place, from a run with tia_in driven (out free) and one with out driven
    (tia_in held): y parameters, the loaded gain A and the buffer's gain to the bus."""

    def __init__(self, forward, reverse):
        self.frequency = np.real(np.asarray(forward["frequency"]))
        if not np.allclose(self.frequency, np.real(np.asarray(reverse["frequency"]))):
            raise ExtractionError("forward and reverse runs are on different frequency grids")
        self.gain = np.asarray(forward["v(gain)"])
        self.bus_gain = np.asarray(forward["v(bus_gain)"]) / self.gain
        out_voltage = np.asarray(reverse["v(out_voltage)"])
        self.y22 = 1 / out_voltage
        self.y12 = np.asarray(reverse["i(input_current)"]) / out_voltage
        self.y11 = np.asarray(forward["i(input_current)"]) - self.y12 * self.gain
        self.y21 = -self.y22 * self.gain

    @property
    def feedback(self):
        return -self.y12

    @property
    def amplifier_input(self):
        return self.y11 + self.y12


def switch_two_port(element_run, input_run):
    frequency = np.real(np.asarray(element_run["frequency"]))
    y11 = np.asarray(element_run["i(element_current)"])
    y12 = np.asarray(input_run["i(element_current)"])
    y22 = np.asarray(input_run["i(input_current)"])
    return frequency, y11, y12, y22


def loop_parameters(two_port, element_run, input_run, element_farad=45e-12):
    frequency = two_port.frequency

    # amplifier: drain pole, output pole and the right-half-plane zero of cgd
    band = inside(frequency, GAIN_BAND_HZ)
    top, bottom = rational_fit(frequency[band], two_port.gain[band], 1, 2)
    poles = roots_hz(bottom)
    if np.any(np.abs(poles.imag) > 1e-6 * np.abs(poles.real)) or np.any(poles.real >= 0):
        raise ExtractionError(f"amplifier poles {poles} Hz are not two real left-half-plane poles")
    drain, output = sorted(-poles.real)
    zero = -SCALE_HZ * top[0] / top[1]

    # gate: cgs + cgd, and cgd times the drain gain past its own pole
    capacitance = two_port.amplifier_input / laplace(frequency)
    top_c, bottom_c = rational_fit(frequency[band], capacitance[band], 1, 1)
    if bottom_c[1] <= 0:
        raise ExtractionError("the gate capacitance does not fall with frequency")
    gate = top_c[1] / bottom_c[1]
    miller = top_c[0] - gate

    # rf is the resistor at low frequency, cf what the feedback path holds at 35 mhz
    feedback = two_port.feedback
    rf = 1 / at(frequency, feedback, frequency[0]).real
    cf = at(frequency, feedback, F0_HZ).imag / (2 * np.pi * F0_HZ)

    # switch: on-resistance at low frequency, its capacitance on either side at 35 mhz
    switch_frequency, y11, y12, y22 = switch_two_port(element_run, input_run)
    ron = (-1 / at(switch_frequency, y12, switch_frequency[0])).real
    omega = 2 * np.pi * F0_HZ
    element_side = at(switch_frequency, y11 + y12, F0_HZ).imag / omega
    input_side = at(switch_frequency, y22 + y12, F0_HZ).imag / omega

    values = dict(
        a0=-top[0],
        drain_pole_hz=drain,
        output_pole_hz=output,
        zero_hz=zero,
        rf_ohm=rf,
        cf_farad=cf,
        gate_farad=gate,
        miller_farad=miller,
        miller_pole_hz=SCALE_HZ / bottom_c[1],
        ron_ohm=ron,
        element_farad=element_farad + element_side,
        input_farad=input_side,
    )
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ExtractionError(f"{name} came out as {value}")
    return Loop(**values)


def buffer_parameters(two_port, bus_run, load_farad=3.2e-12, load_ohm=310e3):
    """Output resistance and capacitance from a current into the bus with tia_in held, and the
    gain that fits the buffer's transfer over the band with them."""
    frequency = two_port.frequency
    s = laplace(frequency)
    admittance = 1 / np.asarray(bus_run["v(bus_voltage)"]) - (1 / load_ohm + s * load_farad)
    own = at(frequency, admittance, F0_HZ)
    rout = 1 / own.real
    output_farad = own.imag / (2 * np.pi * F0_HZ)

    shape = Buffer(1.0, rout, output_farad, load_farad, load_ohm)
    load = bus_load_impedance(shape, s)
    divider = load / (load + rout)
    band = inside(frequency, BUFFER_BAND_HZ)
    gain = np.real(np.vdot(divider[band], two_port.bus_gain[band])) / np.vdot(
        divider[band], divider[band]
    ).real
    for name, value in (("buffer gain", gain), ("rout", rout), ("output capacitance", output_farad)):
        if not (math.isfinite(value) and value > 0):
            raise ExtractionError(f"{name} came out as {value}")
    return Buffer(gain, rout, output_farad, load_farad, load_ohm)


def joined_lines(netlist_text):
    """The netlist's lines, lower case, with continuation lines joined."""
    joined = []
    for line in netlist_text.lower().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def header(joined, subcircuit):
    try:
        return next(i for i, line in enumerate(joined) if line.split()[:2] == [".subckt", subcircuit])
    except StopIteration:
        raise ExtractionError(f"the netlist has no subcircuit {subcircuit}") from None


def subcircuit_ports(netlist_text, subcircuit):
    """Port names of one subcircuit, lower case, in order."""
    joined = joined_lines(netlist_text)
    return [field for field in joined[header(joined, subcircuit)].split()[2:] if "=" not in field]


def subcircuit_lines(netlist_text, subcircuit):
    """Element lines of one subcircuit, lower case, with continuation lines joined."""
    joined = joined_lines(netlist_text)
    body = []
    for line in joined[header(joined, subcircuit) + 1 :]:
        if line.startswith(".ends"):
            return body
        if line.strip() and not line.startswith("*"):
            body.append(line.split())
    raise ExtractionError(f"subcircuit {subcircuit} has no .ends")


def transistors(netlist_text, subcircuit):
    """Each kit MOS of a subcircuit as its instance name and drain, gate, source and body nets,
    whatever extraction named it."""
    found = []
    for fields in subcircuit_lines(netlist_text, subcircuit):
        if fields[0].startswith("x") and len(fields) >= 6 and re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", fields[5]):
            found.append((fields[0], *fields[1:5]))
    return found


def switch_devices(netlist_text, subcircuit, first, second):
    """Every transistor whose channel runs between two nets, fingers each on its own."""
    found = [name for name, drain, _, source, _ in transistors(netlist_text, subcircuit)
             if {drain, source} == {first, second}]
    if not found:
        raise ExtractionError(f"no transistor between {first} and {second} in {subcircuit}")
    return found


def devices_on(netlist_text, subcircuit, net):
    """Every element of a subcircuit with a terminal on a net."""
    found = []
    for fields in subcircuit_lines(netlist_text, subcircuit):
        if fields[0].startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field][:-1]
            if net in nodes:
                found.append(fields[0])
    if not found:
        raise ExtractionError(f"nothing on {net} in {subcircuit}")
    return found


def feedback_resistor(netlist_text, subcircuit="tia_core"):
    """Instance name of the resistor from out to in inside the core, schematic or extracted."""
    found = [fields[0] for fields in subcircuit_lines(netlist_text, subcircuit)
             if len(fields) >= 4 and fields[0].startswith("x") and any("res_" in field for field in fields)
             and {fields[1], fields[2]} == {"in", "out"}]
    if len(found) != 1:
        raise ExtractionError(f"expected one resistor from out to in in {subcircuit}, found {found}")
    return found[0]


def noise_parameters(two_port, noise_out, noise_bus, resistor, temperature_c, loop, bias_devices=()):
    """Densities at 35 mhz: every device at out but rf, over |A|, as the amplifier's voltage at its
    gate; rf's own current through the output admittance; the switch as 4kT ron; and what the
    buffer, output switch and their bias (bias_devices, the bias block's devices on vbb) put on
    the bus by themselves."""
    noise_frequency = np.real(np.asarray(noise_out["frequency"]))
    shares_out = contributions(noise_out)
    shares_bus = contributions(noise_bus)
    rf_name = f"xtia.{resistor}"
    if rf_name not in shares_out:
        raise ExtractionError(f"no noise vector for the feedback resistor {rf_name}")

    gain = abs(at(two_port.frequency, two_port.gain, F0_HZ))
    y22 = abs(at(two_port.frequency, two_port.y22, F0_HZ))
    # the kit gives fully-on switches negative power, which counts as none
    amplifier = sum(
        max(at(noise_frequency, power, F0_HZ), 0.0)
        for name, power in shares_out.items()
        if name != rf_name and not name.startswith(BUFFER_BLOCKS)
    )
    buffer_names = [name for name in shares_bus
                    if name.startswith(BUFFER_BLOCKS) or name in set(bias_devices)]
    if not buffer_names:
        raise ExtractionError("no noise vectors of the buffer at the bus")
    buffer = sum(max(at(noise_frequency, shares_bus[name], F0_HZ), 0.0) for name in buffer_names)
    kelvin = temperature_c + 273.15
    return Noise(
        amplifier_v2=float(amplifier) / gain**2,
        rf_a2=float(at(noise_frequency, shares_out[rf_name], F0_HZ)) * y22**2,
        switch_v2=4 * BOLTZMANN * kelvin * loop.ron_ohm,
        buffer_v2=float(buffer),
    )


# the buffer's own blocks; the generator of its bias is found on vbb
BUFFER_BLOCKS = ("xbuf.", "xoe.")


def distortion_parameters(two_port, transient, f0=F0_HZ, periods=14, order=5):
    """Harmonics of the core at out with tia_in driven, and what the buffer and output switch
    add at the bus beyond the core's harmonics carried through their linear gain."""
    time = np.asarray(transient["time"])
    out_lines, _ = phasors(time, transient["v(out)"], f0, periods, order)
    bus_lines, _ = phasors(time, transient["v(bus)"], f0, periods, order)
    core = relative(out_lines)
    at_bus = relative(bus_lines)

    fundamental = at(two_port.frequency, two_port.bus_gain, f0)
    buffer = {}
    for n in core:
        harmonic = at(two_port.frequency, two_port.bus_gain, n * f0)
        buffer[n] = at_bus[n] - carried(core[n], n, fundamental, harmonic)
    return Distortion(amplitude_v=abs(bus_lines[1]), core=core, buffer=buffer)
