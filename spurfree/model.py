import math
from dataclasses import dataclass

import numpy as np

from .harmonics import carried, harmonics, thd_of
from .noise import BAND_HZ, band_rms

F0_HZ = 35e6

# rms of a 1 vpp sine
FULL_SCALE_RMS_V = 0.5 / math.sqrt(2)


@dataclass(frozen=True)
class Loop:
    a0: float
    drain_pole_hz: float
    output_pole_hz: float
    zero_hz: float
    rf_ohm: float
    cf_farad: float
    gate_farad: float
    miller_farad: float
    miller_pole_hz: float
    ron_ohm: float
    element_farad: float
    input_farad: float


@dataclass(frozen=True)
class Buffer:
    gain: float
    rout_ohm: float
    output_farad: float
    load_farad: float = 3.2e-12
    load_ohm: float = 310e3


@dataclass(frozen=True)
class Noise:
    amplifier_v2: float
    rf_a2: float
    switch_v2: float
    buffer_v2: float


@dataclass(frozen=True)
class Distortion:
    amplitude_v: float
    core: dict
    buffer: dict


@dataclass(frozen=True)
class Model:
    loop: Loop
    buffer: Buffer
    noise: Noise
    distortion: Distortion


def laplace(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


# amplifier, tia_in to tia_out with rf loading the output

def open_loop_gain(loop, s):
    drain = 1 + s / (2 * np.pi * loop.drain_pole_hz)
    output = 1 + s / (2 * np.pi * loop.output_pole_hz)
    feedforward = 1 - s / (2 * np.pi * loop.zero_hz)
    return -loop.a0 * feedforward / (drain * output)


def miller_capacitance(loop, s):
    """Cgd of MCS times the drain gain, which falls past its pole."""
    return loop.miller_farad / (1 + s / (2 * np.pi * loop.miller_pole_hz))


def gate_capacitance(loop, s):
    return loop.gate_farad + miller_capacitance(loop, s)


# feedback network and source

def feedback_admittance(loop, s):
    return 1 / loop.rf_ohm + s * loop.cf_farad


def source_admittance(loop, s):
    """The element seen from tia_in through the series switch."""
    return s * loop.element_farad / (1 + s * loop.element_farad * loop.ron_ohm)


def node_admittance(loop, s):
    return (
        source_admittance(loop, s)
        + s * (gate_capacitance(loop, s) + loop.input_farad)
        + feedback_admittance(loop, s)
    )


def feedback_factor(loop, s):
    return feedback_admittance(loop, s) / node_admittance(loop, s)


def loop_gain(loop, s):
    return -open_loop_gain(loop, s) * feedback_factor(loop, s)


def core_transimpedance(loop, s):
    """tia_out over the element current: A / Yt / (1 + T), less the current that the element keeps."""
    element = 1 + s * loop.element_farad * loop.ron_ohm
    return open_loop_gain(loop, s) / (element * node_admittance(loop, s) * (1 + loop_gain(loop, s)))


# buffer and output switch into the bus

def bus_load_impedance(buffer, s):
    return 1 / (1 / buffer.load_ohm + s * (buffer.load_farad + buffer.output_farad))


def buffer_gain(buffer, s):
    load = bus_load_impedance(buffer, s)
    return buffer.gain * load / (load + buffer.rout_ohm)


def transimpedance(model, frequency):
    s = laplace(frequency)
    return core_transimpedance(model.loop, s) * buffer_gain(model.buffer, s)


def transimpedance_db(model, frequency):
    return 20 * np.log10(np.abs(transimpedance(model, frequency)))


def bandwidth_hz(model, reference_hz=1e6, stop_hz=2e9, points_per_decade=200):
    """Last fall through 3 dB below the level at reference_hz, as the ac bench measures it."""
    decades = math.log10(stop_hz / reference_hz)
    frequency = np.logspace(
        math.log10(reference_hz), math.log10(stop_hz), int(decades * points_per_decade) + 1
    )
    level = transimpedance_db(model, frequency)
    below = level < level[0] - 3
    if not below[-1]:
        raise ValueError(f"the model does not fall 3 dB by {stop_hz:.3g} Hz")
    above = np.nonzero(~below)[0]
    last = above[-1]
    target = level[0] - 3
    position = (level[last] - target) / (level[last] - level[last + 1])
    return float(
        10 ** (np.log10(frequency[last]) + position * np.log10(frequency[last + 1] / frequency[last]))
    )


# noise

def output_noise_density(model, frequency):
    """Noise at the bus in V^2/Hz: amplifier voltage across the node admittance, rf and the switch
    as input currents, and the buffer's own at the bus."""
    loop, noise = model.loop, model.noise
    s = laplace(frequency)
    element = 1 + s * loop.element_farad * loop.ron_ohm
    # the amplifier's own noise already moves the drain, so it drives no miller current
    admittance = node_admittance(loop, s) - s * miller_capacitance(loop, s)
    amplifier = noise.amplifier_v2 * np.abs(admittance * element) ** 2
    resistor = noise.rf_a2 * np.abs(element) ** 2
    switch = noise.switch_v2 * np.abs(s * loop.element_farad) ** 2
    gain = np.abs(transimpedance(model, frequency)) ** 2
    return gain * (amplifier + resistor + switch) + noise.buffer_v2


def input_noise_density(model, frequency):
    return np.sqrt(output_noise_density(model, frequency)) / np.abs(transimpedance(model, frequency))


def band_grid(band=BAND_HZ, points=400):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def output_noise_rms(model, band=BAND_HZ):
    frequency = band_grid(band)
    return band_rms(frequency, np.sqrt(output_noise_density(model, frequency)), band)


def input_noise_na(model, band=BAND_HZ):
    frequency = band_grid(band)
    return 1e9 * band_rms(frequency, input_noise_density(model, frequency), band)


def dynamic_range_db(noise_rms_v):
    if not noise_rms_v > 0:
        raise ValueError(f"output noise {noise_rms_v} V is not positive")
    return 20 * math.log10(FULL_SCALE_RMS_V / noise_rms_v)


# distortion

def bus_harmonics(model, amplitude_v, f0=F0_HZ):
    """Harmonics at the bus over the fundamental. Those of the core are made inside the loop and
    fall by 1 + T at their own frequency, then pass the buffer, which adds its own."""
    loop, buffer, distortion = model.loop, model.buffer, model.distortion
    scale = amplitude_v / distortion.amplitude_v
    fundamental = buffer_gain(buffer, laplace(f0))
    result = {}
    for order in sorted(distortion.core):
        s = laplace(order * f0)
        inside = distortion.core[order] * scale ** (order - 1) / (1 + loop_gain(loop, s))
        passed = carried(inside, order, fundamental, buffer_gain(buffer, s))
        result[order] = passed + distortion.buffer[order] * scale ** (order - 1)
    return result


def thd_dbc(model, amplitude_v, f0=F0_HZ):
    return thd_of(bus_harmonics(model, amplitude_v, f0))


@dataclass(frozen=True)
class Record:
    time: np.ndarray
    values: np.ndarray
    periods: int
    f0: float


def long_record(model, amplitude_v, points=2**16, periods=2291, seed=1, f0=F0_HZ):
    """A coherent record at the bus with the model's harmonics and its noise, drawn with a seed."""
    if periods % 2 == 0 or math.gcd(periods, points) != 1:
        raise ValueError(f"{periods} periods in {points} points do not give a coherent record")
    rate = points * f0 / periods
    time = np.arange(points) / rate
    phase = 2 * np.pi * f0 * time
    values = amplitude_v * np.cos(phase)
    for order, ratio in bus_harmonics(model, amplitude_v, f0).items():
        values += amplitude_v * abs(ratio) * np.cos(order * phase + np.angle(ratio))

    # each bin's cosine and sine carry the density over one bin width
    generator = np.random.default_rng(seed)
    bins = np.arange(1, points // 2)
    power = output_noise_density(model, bins * rate / points) * rate / points
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[bins] = (points / 2) * np.sqrt(power) * (
        generator.standard_normal(bins.size) - 1j * generator.standard_normal(bins.size)
    )
    values += np.fft.irfft(spectrum, points)
    return Record(time=time, values=values, periods=periods, f0=f0)


def record_thd(record, order=5):
    return harmonics(record.time, record.values, record.f0, record.periods, order)


def record_figures(record):
    spectrum = record_thd(record)
    return {
        "thd_dbc": spectrum.thd_dbc,
        "hd2_dbc": spectrum.hd_dbc(2),
        "hd3_dbc": spectrum.hd_dbc(3),
        "sfdr_db": spur_free_range_db(record),
    }


def spur_free_range_db(record):
    """Fundamental over the largest other line of the spectrum, dc aside."""
    amplitudes = np.abs(np.fft.rfft(record.values))
    fundamental = amplitudes[record.periods]
    others = np.delete(amplitudes[1:], record.periods - 1)
    return float(20 * np.log10(fundamental / others.max()))
