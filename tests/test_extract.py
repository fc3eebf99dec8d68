import numpy as np
import pytest

from spurfree import extract, model
from spurfree.extract import ExtractionError
from test_model import TYPICAL, TYPICAL_BUFFER

FREQUENCY = np.logspace(3, np.log10(2e9), 316)

LOOP, BUFFER = TYPICAL, TYPICAL_BUFFER


def core_runs(loop=LOOP, buffer=BUFFER, output_admittance=1 / 30.0):
    s = model.laplace(FREQUENCY)
    gain = model.open_loop_gain(loop, s)
    feedback = model.feedback_admittance(loop, s)
    y11 = s * model.gate_capacitance(loop, s) + feedback
    y12 = -feedback
    y22 = output_admittance + feedback
    forward = {
        "frequency": FREQUENCY,
        "v(gain)": gain,
        "v(bus_gain)": gain * model.buffer_gain(buffer, s),
        "i(input_current)": y11 + y12 * gain,
    }
    reverse = {
        "frequency": FREQUENCY,
        "v(out_voltage)": 1 / y22,
        "i(input_current)": y12 / y22,
    }
    own = 1 / buffer.rout_ohm + s * buffer.output_farad
    bus = {"frequency": FREQUENCY, "v(bus_voltage)": 1 / (own + 1 / buffer.load_ohm + s * buffer.load_farad)}
    return forward, reverse, bus


def switch_runs(ron=6.7, element_side=0.65e-12, input_side=0.91e-12):
    s = model.laplace(FREQUENCY)
    series = np.full(FREQUENCY.shape, -1 / ron, dtype=complex)
    element = {"frequency": FREQUENCY, "i(element_current)": 1 / ron + s * element_side, "i(input_current)": series}
    tia_in = {"frequency": FREQUENCY, "i(element_current)": series, "i(input_current)": 1 / ron + s * input_side}
    return element, tia_in


def test_rational_fit_recovers_poles_and_zero():
    s = model.laplace(FREQUENCY)
    response = -20 * (1 - s / (2 * np.pi * 1e9)) / ((1 + s / (2 * np.pi * 40e6)) * (1 + s / (2 * np.pi * 3e9)))
    top, bottom = extract.rational_fit(FREQUENCY, response, 1, 2)
    assert sorted(-extract.roots_hz(bottom).real) == pytest.approx([40e6, 3e9], rel=1e-6)
    assert -extract.SCALE_HZ * top[0] / top[1] == pytest.approx(1e9, rel=1e-6)
    assert top[0] == pytest.approx(-20, rel=1e-9)


def test_loop_parameters_from_the_runs():
    forward, reverse, _ = core_runs()
    element, tia_in = switch_runs()
    loop = extract.loop_parameters(extract.TwoPort(forward, reverse), element, tia_in)
    for name in ("a0", "drain_pole_hz", "output_pole_hz", "zero_hz", "gate_farad", "miller_farad",
                 "miller_pole_hz", "rf_ohm", "cf_farad", "ron_ohm", "input_farad"):
        assert getattr(loop, name) == pytest.approx(getattr(LOOP, name), rel=1e-4), name
    assert loop.element_farad == pytest.approx(45e-12 + 0.65e-12, rel=1e-6)


def test_swapped_runs_are_not_a_loop():
    forward, reverse, _ = core_runs()
    element, tia_in = switch_runs()
    swapped = dict(forward)
    swapped["v(gain)"] = 1 / forward["v(gain)"]
    with pytest.raises(ExtractionError):
        extract.loop_parameters(extract.TwoPort(swapped, reverse), element, tia_in)


def test_buffer_parameters_from_the_runs():
    forward, reverse, bus = core_runs()
    buffer = extract.buffer_parameters(extract.TwoPort(forward, reverse), bus)
    assert buffer.rout_ohm == pytest.approx(43.0, rel=1e-6)
    assert buffer.output_farad == pytest.approx(2.04e-12, rel=1e-6)
    assert buffer.gain == pytest.approx(0.93, rel=1e-6)


def test_value_between_points():
    frequency = np.array([1e6, 1e7, 1e8])
    assert extract.at(frequency, np.array([1.0, 2.0, 3.0]), 10**7.5) == pytest.approx(2.5)
    with pytest.raises(ExtractionError):
        extract.at(frequency, np.array([1.0, 2.0, 3.0]), 2e8)


SCHEMATIC = """.subckt tia_core in out vbp vbpc vbn vdd vss
XRD vdd d vss sky130_fd_pr__res_high_po_0p69 l=5.5
XRF out in vss sky130_fd_pr__res_high_po_1p41 l=3.5
XCF out in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
"""

EXTRACTED = """.subckt tia_core in out vbp vbpc vbn vdd vss
X165 vss vss vss sky130_fd_pr__res_high_po_1p41 l=3.5
X177 out in vss sky130_fd_pr__res_high_po_1p41 l=3.5
X229 vbpf vbp vss sky130_fd_pr__res_high_po_0p69 l=100
.ends
"""


def test_feedback_resistor_in_either_netlist():
    assert extract.feedback_resistor(SCHEMATIC) == "xrf"
    assert extract.feedback_resistor(EXTRACTED) == "x177"


def test_feedback_resistor_missing():
    with pytest.raises(ExtractionError):
        extract.feedback_resistor(SCHEMATIC.replace("XRF out in", "XRF out n1"))
    with pytest.raises(ExtractionError):
        extract.feedback_resistor(".subckt bias iref vbp\n.ends\n")


def transient(out_levels, bus_levels, bus_gain=1.0, periods=14, samples=4200):
    time = np.arange(samples + 1) * periods / (35e6 * samples)
    phase = 2 * np.pi * 35e6 * time
    out = 0.55 * np.cos(phase + 0.4)
    for order, level in out_levels.items():
        out += 0.55 * level * np.cos(order * (phase + 0.4))
    bus = bus_gain * out
    for order, level in bus_levels.items():
        bus += bus_gain * 0.55 * level * np.cos(order * (phase + 0.4) + 1.0)
    return {"time": time, "v(out)": out, "v(bus)": bus}


def flat_two_port(gain=0.93):
    forward, reverse, _ = core_runs()
    forward = dict(forward)
    forward["v(bus_gain)"] = forward["v(gain)"] * gain
    return extract.TwoPort(forward, reverse)


def test_buffer_harmonics_are_what_the_core_does_not_explain():
    carried = extract.distortion_parameters(flat_two_port(), transient({2: 0.01, 3: 0.003}, {}, 0.93))
    assert abs(carried.core[2]) == pytest.approx(0.01, rel=1e-6)
    assert abs(carried.core[3]) == pytest.approx(0.003, rel=1e-6)
    assert abs(carried.buffer[2]) < 1e-9
    assert carried.amplitude_v == pytest.approx(0.55 * 0.93, rel=1e-9)

    own = extract.distortion_parameters(flat_two_port(), transient({2: 0.01}, {3: 0.002}, 0.93))
    assert abs(own.buffer[3]) == pytest.approx(0.002, rel=1e-6)
    assert abs(own.buffer[2]) < 1e-9


EXTRACTED_SELECT = """* extracted
.subckt input_select ele0 ele1 tia_in sel pd vdd vss
X0 tia_in g0 ele0 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 ele0 g0 tia_in vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29
+ w=10 l=0.5
X2 tia_in g1 ele1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 ele0 h0 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
C0 tia_in vss 12f
.ends
.subckt bias iref pd vbp vbpc vbb vbn vdd vss
X0 vbb ig vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X1 vbb vbb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X2 vbb pd_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X3 vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
C1 vbb vss 3f
.ends
"""


def test_switch_fingers_by_terminals():
    assert extract.switch_devices(EXTRACTED_SELECT, "input_select", "ele0", "tia_in") == ["x0", "x1"]
    assert extract.switch_devices(EXTRACTED_SELECT, "input_select", "ele1", "tia_in") == ["x2"]


def test_no_switch_between_nets_fails():
    with pytest.raises(extract.ExtractionError, match="no transistor between"):
        extract.switch_devices(EXTRACTED_SELECT, "input_select", "ele1", "vdd")


def test_devices_on_a_net():
    assert extract.devices_on(EXTRACTED_SELECT, "bias", "vbb") == ["x0", "x1", "x2"]


def test_missing_subcircuit_fails():
    with pytest.raises(extract.ExtractionError, match="no subcircuit"):
        extract.devices_on(EXTRACTED_SELECT, "bus_buffer", "vbb")
