import math
import re
from dataclasses import dataclass

import numpy as np

from .noise import BAND_HZ, NoiseError, band_rms

BOLTZMANN = 1.380649e-23

# partial sources that ngspice lists under a device beside its total
PARTIAL = re.compile(r"(\.(1overf|id|ig[bds]|r[bdgs]|rb[pds][bds]?|rbsb|rbdb)|_(thermal|1overf))$")
DEVICE = re.compile(r"^onoise[._](?:(?P<kind>[a-z])\.)?(?P<path>.+)$")


def squared(plot):
    """True where ngspice wrote the .noise plot with sqrnoise, in (V^2 or A^2)/Hz."""
    return "^2" in plot.name


def density(plot, vector):
    """Noise density of a vector in V or A per root hertz, whichever way the plot was written."""
    values = np.asarray(plot[vector], dtype=float)
    if not squared(plot):
        return values
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoiseError(f"{vector} holds nan, inf or negative power")
    return np.sqrt(values)


def device_name(vector):
    """Instance path of a noise vector (xdut.xtia.xrf for onoise_r.xdut.xtia.xrf.x0.rbody)."""
    match = DEVICE.match(vector)
    if not match:
        raise NoiseError(f"cannot read a device from noise vector {vector}")
    path = match["path"]
    path = re.sub(r"\.m[a-z0-9_]+$", "", path)
    path = re.sub(r"\.x0\.r(body|head)$", "", path)
    if path.startswith("r.") or path.startswith("m."):
        path = path[2:]
    return path


def contributions(plot):
    """Output noise power of each device, from an ngspice .noise plot written with sqrnoise."""
    if not squared(plot):
        raise NoiseError(f"{plot.source}: the noise plot is not in power units; set sqrnoise")
    powers = {}
    for vector in plot.variables:
        if not vector.startswith("onoise") or vector == "onoise_spectrum" or PARTIAL.search(vector):
            continue
        values = np.asarray(plot[vector], dtype=float)
        if not np.all(np.isfinite(values)):
            raise NoiseError(f"{vector} holds nan or inf")
        name = device_name(vector)
        powers[name] = powers.get(name, 0.0) + values
    if not powers:
        raise NoiseError(f"{plot.source}: no device noise vectors; run .noise with a summary count")
    return powers


def switch_thermal_power(frequency, transfer_frequency, transfer, ron_ohm, temperature_c):
    """4kT/ron across the switch, taken to the output through the measured transfer."""
    if not (ron_ohm > 0 and np.isfinite(ron_ohm)):
        raise NoiseError(f"switch on-resistance {ron_ohm} ohm is not positive")
    magnitude = np.abs(np.asarray(transfer))
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise NoiseError("switch transfer holds zero, nan or inf")
    logs = np.interp(np.log(frequency), np.log(transfer_frequency), np.log(magnitude))
    kelvin = temperature_c + 273.15
    return 4 * BOLTZMANN * kelvin / ron_ohm * np.exp(2 * logs)


@dataclass(frozen=True)
class Budget:
    total_na: float
    reported_na: float
    devices: dict
    switch_reported_na: float
    switch_used_na: float
    switch_corrected: bool
    switch_thermal_na: float
    dropped: tuple


def budget(plot, switch, switch_power=None, band=BAND_HZ):
    """Input-referred rms noise over the band, with each device's share.

    A device whose kit model gives negative noise power is counted as zero, except the selected
    series switch, whose power is replaced by switch_power where the kit gives less.
    """
    frequency = np.asarray(plot["frequency"], dtype=float)
    output = np.asarray(plot["onoise_spectrum"], dtype=float)
    source = np.asarray(plot["inoise_spectrum"], dtype=float)
    for name, values in (("onoise_spectrum", output), ("inoise_spectrum", source)):
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise NoiseError(f"{name} holds nan, inf or a value that is not positive")
    gain = output / source

    shares = contributions(plot)

    # a drawn switch comes back as fingers of its own, summed before the negative-power test
    parts = [switch] if isinstance(switch, str) else list(switch)
    missing = [name for name in parts if name not in shares]
    if missing or not parts:
        raise NoiseError(f"no noise vector for the switch {', '.join(missing) or '(none given)'}")
    if not isinstance(switch, str):
        switch = parts[0].rsplit(".", 1)[0] + ".switch" if len(parts) > 1 else parts[0]
        shares[switch] = sum(shares.pop(name) for name in parts)

    def referred(power):
        return 1e9 * band_rms(frequency, np.sqrt(np.clip(power, 0, None) / gain), band)

    corrected = output.copy()
    dropped = []
    for name, power in shares.items():
        if np.any(power < 0) and name != switch:
            corrected -= np.minimum(power, 0)
            dropped.append(name)

    # the kit under-reports a fully-on switch, down to negative power, so the larger figure stands
    reported = shares[switch]
    used = reported
    replace = bool(np.any(reported < 0))
    if switch_power is not None and not replace:
        replace = referred(reported) < referred(switch_power)
    if replace:
        if switch_power is None:
            raise NoiseError(f"{switch} has negative noise power and no thermal correction")
        used = switch_power
        corrected += switch_power - reported

    devices = {name: referred(power) for name, power in shares.items()}
    devices[switch] = referred(used)
    return Budget(
        total_na=1e9 * band_rms(frequency, np.sqrt(corrected / gain), band),
        reported_na=1e9 * band_rms(frequency, np.sqrt(source), band),
        devices=devices,
        switch_reported_na=referred(reported),
        switch_used_na=referred(used),
        switch_corrected=replace,
        switch_thermal_na=referred(switch_power) if switch_power is not None else math.nan,
        dropped=tuple(sorted(dropped)),
    )
