from dataclasses import dataclass

import numpy as np

STEP_TOLERANCE = 1e-6
LENGTH_TOLERANCE = 1e-6


class CoherenceError(ValueError):
    pass


@dataclass(frozen=True)
class Harmonics:
    fundamental: float
    dc: float
    levels_dbc: dict[int, float]
    thd_dbc: float

    @property
    def vpp(self):
        return 2.0 * self.fundamental

    def hd_dbc(self, order):
        return self.levels_dbc[order]


def coherent_samples(time, f0, periods):
    """Number of leading samples that hold exactly `periods` periods of f0."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise CoherenceError("record needs at least three samples")
    if not np.all(np.isfinite(time)):
        raise CoherenceError("time axis holds nan or inf")
    if not (f0 > 0 and np.isfinite(f0)):
        raise CoherenceError(f"fundamental frequency {f0} is not positive")
    if int(periods) != periods or periods < 1:
        raise CoherenceError(f"number of periods {periods} is not a positive integer")

    # uniform step
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0:
        raise CoherenceError("time axis does not increase")
    deviation = np.max(np.abs(steps - step)) / step
    if deviation > STEP_TOLERANCE:
        raise CoherenceError(
            f"time step is not uniform (deviates by {deviation:.3g} of the mean step); "
            "linearize the transient first"
        )

    # whole periods, with or without the closing sample
    length = periods / f0
    for samples in (time.size - 1, time.size):
        if abs(samples * step - length) <= LENGTH_TOLERANCE * length:
            return samples
    raise CoherenceError(
        f"record is not coherent: {time.size} samples of {step:.6g} s span "
        f"{(time.size - 1) * step * f0:.6f} periods of {f0:.6g} Hz, not {periods}"
    )


def phasors(time, values, f0, periods, order=5):
    """Cosine phasors of the harmonics 1 to order of a coherent record, and its mean."""
    values = np.asarray(values, dtype=float)
    if np.shape(time) != values.shape:
        raise CoherenceError(f"time has {np.size(time)} samples but values has {values.size}")
    if not np.all(np.isfinite(values)):
        raise CoherenceError("waveform holds nan or inf")
    if int(order) != order or order < 2:
        raise CoherenceError(f"harmonic order {order} is below 2")

    samples = coherent_samples(time, f0, periods)
    periods = int(periods)
    if order * periods >= samples / 2:
        raise CoherenceError(
            f"{samples} samples over {periods} periods cannot resolve harmonic {order}"
        )

    spectrum = np.fft.rfft(values[:samples])
    lines = {n: complex(2.0 * spectrum[n * periods] / samples) for n in range(1, int(order) + 1)}
    if abs(lines[1]) <= 0:
        raise CoherenceError("fundamental amplitude is zero")
    return lines, float(spectrum[0].real / samples)


def relative(lines):
    """Each harmonic over the fundamental, in the phase frame where the fundamental is a cosine."""
    rotation = lines[1] / abs(lines[1])
    return {n: line / abs(lines[1]) / rotation**n for n, line in lines.items() if n > 1}


def carried(ratio, order, at_fundamental, at_harmonic):
    """A relative harmonic after a linear stage whose transfer is at_fundamental at f0 and
    at_harmonic at order times f0, again in the frame of the fundamental there."""
    rotation = at_fundamental / abs(at_fundamental)
    return ratio * at_harmonic / abs(at_fundamental) / rotation**order


def thd_of(ratios):
    with np.errstate(divide="ignore"):
        return float(10.0 * np.log10(sum(abs(ratio) ** 2 for ratio in ratios.values())))


def harmonics(time, values, f0, periods, order=5):
    lines, dc = phasors(time, values, f0, periods, order)
    fundamental = abs(lines[1])
    ratios = {n: abs(line) / fundamental for n, line in lines.items() if n > 1}
    with np.errstate(divide="ignore"):
        levels = {n: float(20.0 * np.log10(ratio)) for n, ratio in ratios.items()}
    return Harmonics(
        fundamental=float(fundamental),
        dc=dc,
        levels_dbc=levels,
        thd_dbc=thd_of(ratios),
    )
