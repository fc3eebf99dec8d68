import math

import numpy as np
import pytest

from spurfree.budget import BOLTZMANN, budget, device_name, switch_thermal_power
from spurfree.noise import NoiseError
from spurfree.rawfile import Plot

SWITCH = "xdut.xsel.xms0"
SWITCH_VECTOR = "onoise.m.xdut.xsel.xms0.msky130_fd_pr__nfet_g5v0d10v5"
RESISTOR_VECTOR = "onoise_r.xdut.xtia.xrf.x0.rbody"
GAIN = 1e6  # output power over input power, a flat 1 kohm transimpedance
BAND = 35e6


def noise_plot(switch_power, resistor_power=4e-18, extra=None):
    frequency = np.geomspace(1e6, 1e9, 61)
    vectors = {
        SWITCH_VECTOR: np.full(frequency.size, switch_power),
        SWITCH_VECTOR + ".id": np.full(frequency.size, switch_power),
        RESISTOR_VECTOR: np.full(frequency.size, resistor_power),
        RESISTOR_VECTOR + "_thermal": np.full(frequency.size, resistor_power),
    }
    vectors.update(extra or {})
    output = sum(values for name, values in vectors.items() if not name.endswith((".id", "_thermal")))
    data = {"frequency": frequency, "onoise_spectrum": output, "inoise_spectrum": output / GAIN}
    data.update(vectors)
    return Plot(
        title="synthetic",
        name="Noise Spectral Density Curves - (V^2 or A^2)/Hz",
        flags=("real",),
        variables=list(data),
        units=["" for _ in data],
        data=data,
        source="synthetic",
    )


def band_na(output_power):
    return 1e9 * math.sqrt(output_power / GAIN * BAND)


def test_device_names():
    assert device_name(SWITCH_VECTOR) == SWITCH
    assert device_name(RESISTOR_VECTOR) == "xdut.xtia.xrf"
    assert device_name("onoise_r.xdut.xtia.xrf.x0.rhead") == "xdut.xtia.xrf"
    assert device_name("onoise_rref") == "rref"


def test_positive_switch_above_thermal_is_kept():
    result = budget(noise_plot(2e-18), SWITCH, np.full(61, 1e-18))
    assert not result.switch_corrected
    assert result.total_na == pytest.approx(band_na(6e-18), rel=1e-6)
    assert result.devices[SWITCH] == pytest.approx(band_na(2e-18), rel=1e-6)


def test_negative_switch_is_replaced():
    result = budget(noise_plot(-1e-18), SWITCH, np.full(61, 3e-18))
    assert result.switch_corrected
    assert result.total_na == pytest.approx(band_na(7e-18), rel=1e-6)
    assert result.reported_na == pytest.approx(band_na(3e-18), rel=1e-6)


def test_low_switch_is_raised_to_thermal():
    result = budget(noise_plot(1e-18), SWITCH, np.full(61, 3e-18))
    assert result.switch_corrected
    assert result.total_na == pytest.approx(band_na(7e-18), rel=1e-6)


def test_other_negative_device_counts_as_zero():
    extra = {"onoise.m.xdut.xsel.xmh1.msky130_fd_pr__nfet_g5v0d10v5": np.full(61, -5e-19)}
    result = budget(noise_plot(2e-18, extra=extra), SWITCH, np.full(61, 1e-18))
    assert result.dropped == ("xdut.xsel.xmh1",)
    assert result.total_na == pytest.approx(band_na(6e-18), rel=1e-6)


def test_nan_fails():
    extra = {"onoise.m.xdut.xtia.xmcs.msky130_fd_pr__nfet_g5v0d10v5": np.full(61, np.nan)}
    with pytest.raises(NoiseError, match="nan"):
        budget(noise_plot(2e-18, extra=extra), SWITCH, np.full(61, 1e-18))


def test_negative_switch_without_correction_fails():
    with pytest.raises(NoiseError, match="negative"):
        budget(noise_plot(-1e-18), SWITCH)


def test_missing_switch_fails():
    with pytest.raises(NoiseError, match="no noise vector"):
        budget(noise_plot(2e-18), "xdut.xsel.xms1", np.full(61, 1e-18))


def test_plot_without_sqrnoise_fails():
    plot = noise_plot(2e-18)
    plot.name = "Noise Spectral Density Curves"
    with pytest.raises(NoiseError, match="sqrnoise"):
        budget(plot, SWITCH, np.full(61, 1e-18))


def test_switch_thermal_power():
    frequency = np.geomspace(1e6, 1e8, 5)
    transfer = np.full(frequency.size, 1e3 + 0j)
    power = switch_thermal_power(frequency, frequency, transfer, 5.0, 27.0)
    expected = 4 * BOLTZMANN * 300.15 / 5.0 * 1e6
    assert power == pytest.approx(np.full(5, expected), rel=1e-9)
    doubled = switch_thermal_power(frequency, frequency, 2 * transfer, 5.0, 27.0)
    assert doubled == pytest.approx(4 * power, rel=1e-9)
    with pytest.raises(NoiseError):
        switch_thermal_power(frequency, frequency, transfer, 0.0, 27.0)


def finger_plot(first, second):
    # a drawn switch: two fingers named as extraction names them
    extra = {}
    for name, power in (("x7", first), ("x8", second)):
        vector = f"onoise.m.xdut.xsel.{name}.msky130_fd_pr__nfet_g5v0d10v5"
        extra[vector] = np.full(61, power)
        extra[vector + ".id"] = np.full(61, power)
    return noise_plot(1e-18, extra=extra)


def test_fingers_are_summed_before_the_negative_test():
    # one finger negative, the pair positive and above thermal: kept, not dropped
    result = budget(finger_plot(-0.5e-18, 3e-18), ["xdut.xsel.x7", "xdut.xsel.x8"], np.full(61, 1e-18))
    assert not result.switch_corrected
    assert result.dropped == ()
    assert result.switch_used_na == pytest.approx(band_na(2.5e-18), rel=1e-6)


def test_fingers_below_thermal_are_replaced_together():
    result = budget(finger_plot(-2e-18, 1e-18), ["xdut.xsel.x7", "xdut.xsel.x8"], np.full(61, 3e-18))
    assert result.switch_corrected
    assert result.switch_used_na == pytest.approx(band_na(3e-18), rel=1e-6)


def test_missing_finger_fails():
    with pytest.raises(NoiseError, match="xdut.xsel.x9"):
        budget(finger_plot(1e-18, 1e-18), ["xdut.xsel.x7", "xdut.xsel.x9"], np.full(61, 1e-18))
