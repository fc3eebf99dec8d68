import dataclasses
import math

import numpy as np
import pytest

from spurfree import model
from spurfree.model import Buffer, Distortion, Loop, Model, Noise

KT = 1.380649e-23 * 300.15


def ideal_loop(**changes):
    values = dict(
        a0=1e7,
        drain_pole_hz=1e15,
        output_pole_hz=1e16,
        zero_hz=1e17,
        rf_ohm=1000.0,
        cf_farad=0.0,
        gate_farad=0.0,
        miller_farad=0.0,
        miller_pole_hz=1e9,
        ron_ohm=0.0,
        element_farad=45e-12,
        input_farad=0.0,
    )
    values.update(changes)
    return Loop(**values)


def quiet(**changes):
    values = dict(amplifier_v2=0.0, rf_a2=0.0, switch_v2=0.0, buffer_v2=0.0)
    values.update(changes)
    return Noise(**values)


def clean():
    return Distortion(amplitude_v=0.5, core={2: 0j, 3: 0j}, buffer={2: 0j, 3: 0j})


def plain_buffer():
    return Buffer(gain=1.0, rout_ohm=0.0, output_farad=0.0)


def build(loop=None, buffer=None, noise=None, distortion=None):
    return Model(
        loop=loop or ideal_loop(),
        buffer=buffer or plain_buffer(),
        noise=noise or quiet(),
        distortion=distortion or clean(),
    )


def nodal_transimpedance(loop, buffer, frequency):
    """The same circuit solved as nodes: element, tia_in, tia_out, with the amplifier as a
    voltage source behind no resistance, in place of the closed-loop formula."""
    s = 2j * np.pi * frequency
    gain = model.open_loop_gain(loop, s)
    feedback = 1 / loop.rf_ohm + s * loop.cf_farad
    gate = s * (model.gate_capacitance(loop, s) + loop.input_farad)
    switch = 1 / loop.ron_ohm

    # unknowns: v_element, v_in; v_out = gain * v_in
    matrix = np.array(
        [
            [s * loop.element_farad + switch, -switch],
            [-switch, switch + gate + feedback - feedback * gain],
        ]
    )
    element, tia_in = np.linalg.solve(matrix, np.array([1.0, 0.0]))
    return gain * tia_in * model.buffer_gain(buffer, s)


def test_dynamic_range_of_114_microvolts():
    assert model.dynamic_range_db(114e-6) == pytest.approx(69.8, abs=0.05)


def test_dynamic_range_needs_positive_noise():
    with pytest.raises(ValueError):
        model.dynamic_range_db(0.0)


def test_ideal_amplifier_gives_rf():
    result = build()
    assert abs(model.transimpedance(result, 1e3)) == pytest.approx(1000.0, rel=1e-4)
    assert abs(model.transimpedance(result, 35e6)) == pytest.approx(1000.0, rel=1e-4)


def test_bandwidth_of_rf_and_cf():
    result = build(loop=ideal_loop(cf_farad=1e-12))
    # 3 db, not half power
    expected = math.sqrt(10**0.3 - 1) / (2 * np.pi * 1000.0 * 1e-12)
    assert model.bandwidth_hz(result) == pytest.approx(expected, rel=2e-4)


# about what the model bench takes at tt
TYPICAL = Loop(
    a0=31.4,
    drain_pole_hz=50e6,
    output_pole_hz=2.2e9,
    zero_hz=1.4e9,
    rf_ohm=1084.0,
    cf_farad=0.27e-12,
    gate_farad=4.27e-12,
    miller_farad=14.4e-12,
    miller_pole_hz=36e6,
    ron_ohm=6.7,
    element_farad=45.65e-12,
    input_farad=0.91e-12,
)
TYPICAL_BUFFER = Buffer(gain=0.93, rout_ohm=43.0, output_farad=2.04e-12)


def test_closed_loop_matches_nodal_solution():
    loop, buffer = TYPICAL, TYPICAL_BUFFER
    result = build(loop=loop, buffer=buffer)
    for frequency in (1e6, 17.5e6, 35e6, 52.5e6, 100e6):
        expected = nodal_transimpedance(loop, buffer, frequency)
        assert model.transimpedance(result, frequency) == pytest.approx(expected, rel=1e-9)

    # a doubled rf, or a gain of the wrong sign, lands far from it
    doubled = build(loop=dataclasses.replace(loop, rf_ohm=2168.0), buffer=buffer)
    assert abs(model.transimpedance(doubled, 35e6)) > 1.3 * abs(nodal_transimpedance(loop, buffer, 35e6))


def test_buffer_output_resistance_into_the_bus():
    buffer = Buffer(gain=0.9, rout_ohm=100.0, output_farad=1.8e-12, load_farad=3.2e-12, load_ohm=1e12)
    corner = 1 / (2 * np.pi * 100.0 * 5e-12)
    gain = model.buffer_gain(buffer, model.laplace(corner))
    assert abs(gain) == pytest.approx(0.9 / math.sqrt(2), rel=1e-6)
    assert np.angle(gain, deg=True) == pytest.approx(-45.0, abs=1e-6)


def test_rf_noise_alone():
    result = build(noise=quiet(rf_a2=4 * KT / 1000.0))
    expected = 1e9 * math.sqrt(4 * KT / 1000.0 * 35e6)
    assert model.input_noise_na(result) == pytest.approx(expected, rel=1e-3)


def test_switch_noise_rises_with_frequency():
    ron = 6.7
    result = build(noise=quiet(switch_v2=4 * KT * ron))
    low, high = 17.5e6, 52.5e6
    power = 4 * KT * ron * (2 * np.pi * 45e-12) ** 2 * (high**3 - low**3) / 3
    assert model.input_noise_na(result) == pytest.approx(1e9 * math.sqrt(power), rel=1e-3)


def test_buffer_noise_is_referred_through_the_transimpedance():
    result = build(noise=quiet(buffer_v2=1e-18))
    expected = 1e9 * math.sqrt(1e-18 * 35e6) / 1000.0
    assert model.input_noise_na(result) == pytest.approx(expected, rel=1e-3)
    assert model.output_noise_rms(result) == pytest.approx(math.sqrt(1e-18 * 35e6), rel=1e-3)


def test_miller_current_is_not_counted_twice():
    # the amplifier's own noise drives the miller capacitance itself
    plain = build(noise=quiet(amplifier_v2=1e-18))
    miller = build(loop=ideal_loop(miller_farad=20e-12), noise=quiet(amplifier_v2=1e-18))
    assert model.input_noise_na(miller) == pytest.approx(model.input_noise_na(plain), rel=1e-6)

    gate = build(loop=ideal_loop(gate_farad=20e-12), noise=quiet(amplifier_v2=1e-18))
    assert model.input_noise_na(gate) > 1.2 * model.input_noise_na(plain)


def loop_of_nine():
    # a0 of 9 with the element and gate negligible, so the feedback factor is 1 and 1 + T = 10
    return ideal_loop(a0=9.0, element_farad=1e-21)


def test_loop_gain_divides_a_harmonic_made_inside_the_loop():
    distortion = Distortion(amplitude_v=0.5, core={2: 0.01 + 0j, 3: 0j}, buffer={2: 0j, 3: 0j})
    result = build(loop=loop_of_nine(), distortion=distortion)
    harmonics = model.bus_harmonics(result, 0.5)
    assert abs(harmonics[2]) == pytest.approx(0.001, rel=1e-6)
    assert model.thd_dbc(result, 0.5) == pytest.approx(-60.0, abs=1e-4)


def test_buffer_harmonic_is_outside_the_loop():
    distortion = Distortion(amplitude_v=0.5, core={2: 0j, 3: 0j}, buffer={2: 0j, 3: 0.01 + 0j})
    result = build(loop=loop_of_nine(), distortion=distortion)
    assert abs(model.bus_harmonics(result, 0.5)[3]) == pytest.approx(0.01, rel=1e-9)


def test_harmonics_scale_with_amplitude():
    distortion = Distortion(amplitude_v=0.5, core={2: 0j, 3: 0j}, buffer={2: 0.01 + 0j, 3: 0.01 + 0j})
    result = build(distortion=distortion)
    harmonics = model.bus_harmonics(result, 0.25)
    assert abs(harmonics[2]) == pytest.approx(0.005, rel=1e-9)
    assert abs(harmonics[3]) == pytest.approx(0.0025, rel=1e-9)


def test_harmonics_add_as_phasors():
    opposed = Distortion(amplitude_v=0.5, core={2: 0j, 3: 0j}, buffer={2: 0.01 + 0j, 3: 0j})
    core = Distortion(amplitude_v=0.5, core={2: -0.01 + 0j, 3: 0j}, buffer={2: 0.01 + 0j, 3: 0j})
    loop = ideal_loop(a0=1e-9)
    assert abs(model.bus_harmonics(build(loop=loop, distortion=opposed), 0.5)[2]) == pytest.approx(0.01)
    assert abs(model.bus_harmonics(build(loop=loop, distortion=core), 0.5)[2]) < 1e-6


def test_long_record_carries_the_harmonics():
    distortion = Distortion(amplitude_v=0.5, core={2: 0j, 3: 0j}, buffer={2: 0.003j, 3: 0.001 + 0j})
    result = build(distortion=distortion, noise=quiet(buffer_v2=1e-20))
    record = model.long_record(result, 0.5)
    assert record.values.size == 2**16
    spectrum = model.record_thd(record)
    assert spectrum.hd_dbc(2) == pytest.approx(20 * math.log10(0.003), abs=0.05)
    assert spectrum.hd_dbc(3) == pytest.approx(-60.0, abs=0.1)
    assert model.spur_free_range_db(record) == pytest.approx(-20 * math.log10(0.003), abs=0.05)


def test_long_record_noise_matches_its_density():
    result = build(noise=quiet(buffer_v2=1e-14))
    record = model.long_record(result, 0.5, seed=7)
    rate = record.values.size * record.f0 / record.periods
    spectrum = np.fft.rfft(record.values) / (record.values.size / 2)
    frequency = np.arange(spectrum.size) * rate / record.values.size
    band = (frequency > 100e6) & (frequency < 400e6)
    measured = np.sum(np.abs(spectrum[band]) ** 2) / 2
    assert measured == pytest.approx(1e-14 * 300e6, rel=0.05)

    again = model.long_record(result, 0.5, seed=7)
    assert np.array_equal(record.values, again.values)


def test_long_record_must_be_coherent():
    with pytest.raises(ValueError):
        model.long_record(build(), 0.5, periods=2048)
