import numpy as np
import pytest

from spurfree import modelbench
from spurfree.harmonics import phasors, relative
from spurfree.modelbench import BenchError
from test_model import build, clean, quiet


def test_printed_value():
    log = "v(in) = 1.220565e+00\nv(out) = 1.220565e+00\nzt35_db             =  6.041e+01\n"
    assert modelbench.printed(log, "v(in)") == pytest.approx(1.220565)
    assert modelbench.printed(log, "zt35_db") == pytest.approx(60.41)


def test_printed_value_missing_or_twice_or_garbled():
    with pytest.raises(BenchError):
        modelbench.printed("v(out) = 1.2\n", "v(in)")
    with pytest.raises(BenchError):
        modelbench.printed("v(in) = 1.2\nv(in) = 1.3\n", "v(in)")
    with pytest.raises(BenchError):
        modelbench.printed("v(in) = nothing\n", "v(in)")


def test_wires_on_the_core_deck_nets(tmp_path):
    channel = tmp_path / "channel.spice"
    channel.write_text(".subckt rx_channel a b\nxsel a b input_select\ncw_tia_in_vss tia_in vss 3.9f\n"
                       "cw_ele0_tia_in ele0 tia_in 0.37f\ncw_sel_vss sel vss 7.2f\n"
                       "cj_well tia_out vdd 0.2p\n.ends\n")
    assert modelbench.wire_lines(channel) == ["cw_tia_in_vss in vss 3.9f", "cw_ele0_tia_in vss in 0.37f",
                                              "cj_well out vdd 0.2p"]
    channel.write_text(".subckt rx_channel a b\n.ends\n")
    with pytest.raises(BenchError):
        modelbench.wire_lines(channel)


def test_composed_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include circuits/rx_channel.spice\nvdd vdd 0 {vdd}\n.end\n")
    text = modelbench.compose(deck, "/run/header.spice", "/run/cells.spice", [".param x=1"])
    lines = text.splitlines()
    assert lines[:4] == ["title line", ".include /run/header.spice", ".include /run/cells.spice", ".param x=1"]
    assert f".include {modelbench.ROOT / 'circuits' / 'rx_channel.spice'}" in lines


def test_saved_model_reads_back(tmp_path):
    result = build(noise=quiet(rf_a2=1.5e-23))
    result = type(result)(result.loop, result.buffer, result.noise, type(clean())(0.5, {2: 0.01 - 0.02j, 3: 0.003j}, {2: 1e-3 + 0j, 3: -2e-4j}))
    modelbench.save(result, tmp_path / "model.json")
    assert modelbench.load(tmp_path / "model.json") == result


def test_relative_phase_does_not_depend_on_the_start():
    periods, samples = 7, 2048
    for start in (0.0, 3.1e-9):
        time = start + np.arange(samples) * periods / (35e6 * samples)
        phase = 2 * np.pi * 35e6 * time
        values = np.cos(phase + 0.9) + 0.01 * np.cos(2 * (phase + 0.9) + 0.5)
        lines, _ = phasors(time, values, 35e6, periods)
        assert relative(lines)[2] == pytest.approx(0.01 * np.exp(0.5j), abs=1e-9)
