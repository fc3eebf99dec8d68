import cmath
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT
from rawwrite import write_binary_raw, write_complex_raw

from spurfree import trace
from spurfree.trace import NODES, STAGES, TraceError, load

F0 = 35e6
PERIODS = 14
SAMPLES = 4000
VECTORS = [vector for _, vector in NODES]


def polar(magnitude, degrees):
    return magnitude * cmath.exp(1j * math.radians(degrees))


# stage gains at f0, 2 f0 and 3 f0: an inverting stage with a pole near 2 f0, a follower,
# a buffer that turns 40 degrees at 2 f0 and a switch
GAINS = {
    "mcs": {1: polar(33.0, 144.0), 2: polar(24.0, 118.0), 3: polar(18.0, 104.0)},
    "follower": {1: polar(0.92, -1.5), 2: polar(0.91, -3.0), 3: polar(0.90, -4.5)},
    "buffer": {1: polar(0.948, -2.7), 2: polar(0.90, -40.0), 3: polar(0.85, -60.0)},
    "out_switch": {1: polar(0.9998, -0.6), 2: polar(0.9995, -1.2), 3: polar(0.999, -1.8)},
}

# what each stage adds, dbc of its output and degrees in the frame of its fundamental
OWN = {
    "mcs": {2: (-43.5, -163.0), 3: (-52.0, 150.0)},
    "follower": {2: (-55.0, 31.0), 3: (-73.0, -148.0)},
    "buffer": {2: (-50.2, -63.0), 3: (-74.5, -32.0)},
    "out_switch": {2: (-58.1, 84.0), 3: (-85.7, 95.0)},
}

# the mcs fundamental compresses by 0.09 db in the transient, as the channel's does
COMPRESSION = {"mcs": 0.99}

INPUT = {1: polar(0.0175, 20.0), 2: polar(0.0175 * 10 ** (-40.7 / 20), 75.0),
         3: polar(0.0175 * 10 ** (-49.9 / 20), -10.0), 4: 1e-6, 5: 2e-6j}
AC_INPUT = {1: polar(33.0, -100.0), 2: polar(20.0, -150.0), 3: polar(12.0, -170.0)}


def chain_lines(gains=GAINS, own=OWN):
    lines = {VECTORS[0]: dict(INPUT)}
    for stage, source, target in zip(STAGES, VECTORS, VECTORS[1:]):
        before = lines[source]
        fundamental = gains[stage][1] * before[1] * COMPRESSION.get(stage, 1.0)
        rotation = fundamental / abs(fundamental)
        after = {1: fundamental}
        for n in (2, 3):
            level, degrees = own[stage][n]
            added = polar(abs(fundamental) * 10 ** (level / 20), degrees) * rotation**n
            after[n] = gains[stage][n] * before[n] + added
        after.update({n: 0.9 * before[n] for n in (4, 5)})
        lines[target] = after
    return lines


def write_chain(folder, gains=GAINS, ac_gains=GAINS, periods=PERIODS, drop_tran=None, drop_ac=None):
    step = PERIODS / (F0 * SAMPLES)
    time = 1.2e-6 + step * np.arange(round(periods / PERIODS * SAMPLES) + 1)
    phase = 2 * np.pi * F0 * (time - time[0])
    waveforms = []
    for vector, lines in chain_lines(gains).items():
        values = 1.5 + sum((line * np.exp(1j * n * phase)).real for n, line in lines.items())
        waveforms.append((vector, values))

    responses = [(VECTORS[0], [AC_INPUT[n] for n in (1, 2, 3)])]
    for stage, vector in zip(STAGES, VECTORS[1:]):
        previous = responses[-1][1]
        responses.append((vector, [ac_gains[stage][n] * previous[n - 1] for n in (1, 2, 3)]))

    tran = [(name, values) for name, values in waveforms if name != drop_tran]
    ac = [(name, values) for name, values in responses if name != drop_ac]
    write_binary_raw(folder / "harmonics_tran.raw", "Transient Analysis (linearized)",
                     ["time", *[name for name, _ in tran]], [time, *[values for _, values in tran]])
    write_complex_raw(folder / "harmonics_ac.raw", "AC Analysis",
                      ["frequency", *[name for name, _ in ac]],
                      [[F0, 2 * F0, 3 * F0], *[values for _, values in ac]])
    return folder / "harmonics_tran.raw", folder / "harmonics_ac.raw"


def angle_between(first, second):
    return (first - second + 180.0) % 360.0 - 180.0


def test_stage_harmonics_come_back(tmp_path):
    nodes, stages = load(*write_chain(tmp_path))

    assert [stage.name for stage in stages] == list(STAGES)
    for stage in stages:
        for n, (level, degrees) in OWN[stage.name].items():
            assert stage.own_dbc(n) == pytest.approx(level, abs=1e-6)
            assert angle_between(stage.own_deg(n), degrees) == pytest.approx(0.0, abs=1e-6)
    mcs = stages[0]
    assert mcs.gain_error_db == pytest.approx(20 * math.log10(0.99), abs=1e-6)
    assert mcs.gain_error_deg == pytest.approx(0.0, abs=1e-6)


def test_node_levels_and_carried_phase(tmp_path):
    nodes, stages = load(*write_chain(tmp_path))
    lines = chain_lines()

    for node, vector in zip(nodes, VECTORS):
        expected = lines[vector]
        assert node.vpp == pytest.approx(2 * abs(expected[1]), rel=1e-9)
        assert node.hd_dbc(2) == pytest.approx(20 * math.log10(abs(expected[2] / expected[1])), abs=1e-6)

    # own and carried add up to the harmonic at the output
    buffer = stages[2]
    carried = GAINS["buffer"][2] * lines["v(xdut.tia_out)"][2]
    own = lines["v(xdut.buf)"][2] - carried
    assert buffer.own_against_passed_deg(2) == pytest.approx(math.degrees(cmath.phase(own / carried)), abs=1e-6)
    assert abs(buffer.own[2] + buffer.passed[2]) == pytest.approx(10 ** (nodes[3].hd_dbc(2) / 20), rel=1e-9)


@pytest.mark.parametrize("stage, wrong", [
    ("mcs", {1: -GAINS["mcs"][1]}),
    ("buffer", {1: GAINS["buffer"][1] * polar(1.0, 20.0)}),
    ("follower", {1: GAINS["follower"][1] * 1.25}),
])
def test_stage_gain_disagreeing_with_the_transient_fails(tmp_path, stage, wrong):
    ac_gains = {name: dict(gains) for name, gains in GAINS.items()}
    ac_gains[stage].update(wrong)
    paths = write_chain(tmp_path, ac_gains=ac_gains)

    with pytest.raises(TraceError, match=f"stage {stage} "):
        load(*paths)


@pytest.mark.parametrize("missing", ["tran", "ac"])
def test_missing_node_fails(tmp_path, capsys, missing, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    drop = {"drop_tran": "v(xdut.buf)"} if missing == "tran" else {"drop_ac": "v(xdut.xtia.d)"}
    tran, ac = write_chain(tmp_path, **drop)

    assert trace.main(["--tran", str(tran), "--ac", str(ac)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert drop.popitem()[1] in output.err


def test_incoherent_record_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    tran, ac = write_chain(tmp_path, periods=13.5)

    assert trace.main(["--tran", str(tran), "--ac", str(ac)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "not coherent" in output.err


def test_ac_without_third_harmonic_fails(tmp_path):
    tran, ac = write_chain(tmp_path)
    write_complex_raw(ac, "AC Analysis", ["frequency", *VECTORS],
                      [[F0, 2 * F0], *[[1.0 + 0j, 2.0 + 0j]] * len(VECTORS)])

    with pytest.raises(TraceError, match="105 MHz"):
        load(tran, ac)


def test_unparsed_raw_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    tran, ac = write_chain(tmp_path)
    ac.write_text("Title: cut\nPlotname: AC Analysis\nnot a header\n")

    assert trace.main(["--tran", str(tran), "--ac", str(ac)]) == 1
    assert capsys.readouterr().out == ""


def test_figures_from_the_run_folder(tmp_path):
    write_chain(tmp_path)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)}
    run = subprocess.run(
        [sys.executable, "-m", "spurfree.trace", "--tran", "harmonics_tran.raw", "--ac", "harmonics_ac.raw"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )

    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(printed["buffer_own_hd2_dbc"]) == pytest.approx(-50.2, abs=1e-4)
    assert float(printed["out_switch_own_hd3_deg"]) == pytest.approx(95.0, abs=1e-3)
    assert "bus_thd_dbc" in printed
