import os
import re
import subprocess
import sys

import numpy as np
import pytest
from conftest import CASES, ROOT
from rawwrite import write_binary_raw

from spurfree.rawfile import read_raw

F0 = 35e6
PERIODS = 35
SAMPLES = 10000
LEVELS_DBC = {2: -48.0, 3: -41.0, 4: -66.0, 5: -58.0}
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?\d+(\.\d+)?(e[-+]\d+)?)$")


def post(*arguments, run_folder=None, cwd=ROOT):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if run_folder is not None:
        environment["SIGNOFF_DIR"] = str(run_folder)
    return subprocess.run(
        [sys.executable, "-m", "spurfree.post", *arguments],
        cwd=cwd,
        env={**environment, "PYTHONPATH": str(ROOT)},
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures(run):
    assert run.returncode == 0, run.stderr
    result = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        result[match.group(1)] = float(match.group(2))
    return result


def write_tone(path, periods=PERIODS):
    step = PERIODS / (F0 * SAMPLES)
    time = 2e-7 + step * np.arange(SAMPLES + 1)
    phase = 2 * np.pi * F0 * time
    values = 1.6 + 0.5 * np.sin(phase)
    for order, level in LEVELS_DBC.items():
        values += 0.5 * 10 ** (level / 20) * np.sin(order * phase + order)
    write_binary_raw(path, "Transient Analysis (linearized)", ["time", "v(bus)"], [time, values])


def test_thd_figures(tmp_path):
    write_tone(tmp_path / "thd.raw")
    run = post("thd", "--raw", "thd.raw", "--node", "v(bus)", "--f0", "35e6", "--periods", "35",
               run_folder=tmp_path)
    result = figures(run)
    assert list(result) == ["thd_dbc", "hd2_dbc", "hd3_dbc", "hd4_dbc", "hd5_dbc", "vpp_v"]
    expected_thd = 10 * np.log10(sum(10 ** (level / 10) for level in LEVELS_DBC.values()))
    assert result["thd_dbc"] == pytest.approx(expected_thd, abs=0.05)
    for order, level in LEVELS_DBC.items():
        assert result[f"hd{order}_dbc"] == pytest.approx(level, abs=0.05)
    assert result["vpp_v"] == pytest.approx(1.0, rel=1e-4)
    assert run.stderr == ""


def test_relative_path_without_run_folder(tmp_path):
    write_tone(tmp_path / "thd.raw")
    run = post("thd", "--raw", "thd.raw", "--node", "v(bus)", "--f0", "35e6", "--periods", "35",
               cwd=tmp_path)
    assert figures(run)["vpp_v"] == pytest.approx(1.0, rel=1e-4)


def test_noise_figure():
    run = post("noise", "--raw", "divider.raw", run_folder=CASES)
    expected = np.sqrt(4 * 1.380649e-23 * 300.15 / 1e3 * 35e6) * 1e9
    assert figures(run) == {"inoise_na": pytest.approx(expected, rel=1e-3)}


def test_ngspice_transient_figures():
    run = post("thd", "--raw", "divider_ascii.raw", "--node", "V(OUT)", "--f0", "1e6",
               "--periods", "2", run_folder=CASES)
    result = figures(run)
    assert result["vpp_v"] == pytest.approx(0.5, rel=1e-3)
    assert result["thd_dbc"] < -100


def assert_fails(run, phrase):
    assert run.returncode != 0
    assert run.stdout == ""
    assert phrase in run.stderr
    assert len(run.stderr.strip().splitlines()) == 1


def test_missing_raw_fails(tmp_path):
    run = post("noise", "--raw", "noise.raw", run_folder=tmp_path)
    assert_fails(run, f"{tmp_path / 'noise.raw'}: no such raw file")


def test_truncated_raw_fails(tmp_path):
    write_tone(tmp_path / "thd.raw")
    content = (tmp_path / "thd.raw").read_bytes()
    (tmp_path / "thd.raw").write_bytes(content[:-1000])
    run = post("thd", "--raw", "thd.raw", "--node", "v(bus)", "--f0", "35e6", "--periods", "35",
               run_folder=tmp_path)
    assert_fails(run, "is truncated")


def test_incoherent_record_fails(tmp_path):
    write_tone(tmp_path / "thd.raw")
    run = post("thd", "--raw", "thd.raw", "--node", "v(bus)", "--f0", "35e6", "--periods", "34",
               run_folder=tmp_path)
    assert_fails(run, "record is not coherent")


def test_missing_node_fails(tmp_path):
    write_tone(tmp_path / "thd.raw")
    run = post("thd", "--raw", "thd.raw", "--node", "v(out)", "--f0", "35e6", "--periods", "35",
               run_folder=tmp_path)
    assert_fails(run, "needs exactly one plot over time with v(out), found none")


def test_two_candidate_plots_fail(tmp_path):
    write_tone(tmp_path / "one.raw")
    content = (tmp_path / "one.raw").read_bytes()
    (tmp_path / "thd.raw").write_bytes(content + content)
    assert len(read_raw(tmp_path / "thd.raw")) == 2
    run = post("thd", "--raw", "thd.raw", "--node", "v(bus)", "--f0", "35e6", "--periods", "35",
               run_folder=tmp_path)
    assert_fails(run, "found 'Transient Analysis (linearized)', 'Transient Analysis (linearized)'")


def test_noise_with_nan_fails(tmp_path):
    content = (CASES / "divider_ascii.raw").read_text()
    values = content.index("Values:", content.index("Noise Spectral Density Curves"))
    point = content.index("\n\t", content.index("\n 4\t", values))
    line_end = content.index("\n", point + 1)
    garbled = content[: point + 2] + "nan" + content[line_end:]
    (tmp_path / "noise.raw").write_text(garbled)
    run = post("noise", "--raw", "noise.raw", run_folder=tmp_path)
    assert_fails(run, "noise density is nan")


def test_small_swing_still_gives_both_figures(tmp_path):
    # a channel that cannot swing 1 vpp must fail its rows, not the script
    step = PERIODS / (F0 * SAMPLES)
    time = 2e-7 + step * np.arange(SAMPLES + 1)
    phase = 2 * np.pi * F0 * time
    values = 2.4 + 0.05 * np.sin(phase) + 0.05 * 10 ** (-30 / 20) * np.sin(3 * phase)
    write_binary_raw(tmp_path / "thd.raw", "Transient Analysis (linearized)", ["time", "v(bus)"],
                     [time, values])
    run = post("thd", "--raw", "thd.raw", "--node", "v(bus)", "--f0", "35e6", "--periods", "35",
               run_folder=tmp_path)
    result = figures(run)
    assert result["vpp_v"] == pytest.approx(0.1, rel=1e-4)
    assert result["thd_dbc"] == pytest.approx(-30.0, abs=0.05)
    assert result["hd3_dbc"] == pytest.approx(-30.0, abs=0.05)


def write_selection(path, levels, window=4e-7, step=1e-10):
    # one tone a window, each window a whole number of periods of 35 mhz and of 25 mhz
    time = step * np.arange(int(round(len(levels) * window / step)) + 1)
    values = np.full(time.size, 2.0)
    for index, level in enumerate(levels):
        inside = (time >= index * window) & (time < (index + 1) * window)
        values[inside] += level * np.sin(2 * np.pi * 35e6 * time[inside])
        values[inside] += 0.3 * level * np.sin(2 * np.pi * 25e6 * time[inside])
    write_binary_raw(path, "Transient Analysis (linearized)", ["time", "v(bus)"], [time, values])


def test_function_windows_in_both_orders(tmp_path):
    for levels in ((0.1, 0.05), (0.05, 0.1)):
        write_selection(tmp_path / "function.raw", levels)
        run = post("function", "--raw", "function.raw", "--node", "v(bus)", "--f0", "35e6",
                   "--amplitude", "100e-6", "--window", "0", "4e-7", "--window", "4e-7", "8e-7",
                   run_folder=tmp_path)
        lines = run.stdout.splitlines()
        assert [line.split(" = ")[0] for line in lines] == ["zt_db", "zt_db"]
        values = [float(line.split(" = ")[1]) for line in lines]
        expected = [20 * np.log10(level / 100e-6) for level in levels]
        assert values == pytest.approx(expected, abs=0.01)


def test_function_window_not_coherent_fails(tmp_path):
    write_selection(tmp_path / "function.raw", (0.1, 0.05))
    run = post("function", "--raw", "function.raw", "--node", "v(bus)", "--f0", "35e6",
               "--amplitude", "100e-6", "--window", "0", "3.9e-7", run_folder=tmp_path)
    assert_fails(run, "not a whole number of periods")


def test_function_window_outside_record_fails(tmp_path):
    write_selection(tmp_path / "function.raw", (0.1, 0.05))
    run = post("function", "--raw", "function.raw", "--node", "v(bus)", "--f0", "35e6",
               "--amplitude", "100e-6", "--window", "6e-7", "1e-6", run_folder=tmp_path)
    assert_fails(run, "does not cover the window")


def write_wake(path, dc_tau, gain_tau, edge=1e-6, stop=9e-6, step=1e-10):
    time = step * np.arange(round(stop / step) + 1)
    after = np.clip(time - edge, 0, None)
    level = 2.0 - 0.8 * np.exp(-after / dc_tau)
    amplitude = 0.1 * (1 - 0.5 * np.exp(-after / gain_tau))
    values = level + amplitude * np.sin(2 * np.pi * F0 * time)
    write_binary_raw(path, "Transient Analysis (linearized)", ["time", "v(bus)"], [time, values])


def wake_run(tmp_path):
    return post("wake", "--raw", "wake.raw", "--node", "v(bus)", "--f0", "35e6", "--amplitude", "100e-6",
                "--edge", "1e-6", "--periods", "7", run_folder=tmp_path)


def test_wake_from_the_slower_of_level_and_gain(tmp_path):
    write_wake(tmp_path / "wake.raw", dc_tau=0.5e-6, gain_tau=0.2e-6)
    result = figures(wake_run(tmp_path))

    # 10 mv of 0.8 v takes 4.38 tau and 0.5 db of a gain that starts at half 2.19 tau; a
    # window is read at its end, so it may be late by its 0.2 us and one 50 ns step
    assert 2.19 <= result["wake_dc_us"] <= 2.19 + 0.25
    assert 0.438 <= result["wake_zt_us"] <= 0.438 + 0.25
    assert result["wake_us"] == result["wake_dc_us"]
    assert result["zt_final_db"] == pytest.approx(60.0, abs=0.01)


def test_wake_that_never_settles_fails(tmp_path):
    write_wake(tmp_path / "wake.raw", dc_tau=5e-6, gain_tau=0.2e-6)
    assert_fails(wake_run(tmp_path), "wake-up holds")


def write_supply(path, vdd_amplitude, vss_amplitude):
    step = PERIODS / (F0 * SAMPLES)
    time = 2e-7 + step * np.arange(SAMPLES + 1)
    phase = 2 * np.pi * F0 * time
    bus = 1.6 + 0.5 * np.sin(phase)
    vdd = -9.6e-3 + vdd_amplitude * np.sin(phase + 1.2) + 0.2 * vdd_amplitude * np.sin(2 * phase)
    vss = 9.7e-3 - vss_amplitude * np.cos(phase) + 0.3 * vss_amplitude * np.sin(3 * phase)
    write_binary_raw(path, "Transient Analysis (linearized)", ["time", "v(bus)", "i(vdd)", "i(vss)"],
                     [time, bus, vdd, vss])


def supply_run(tmp_path, *extra):
    return post("thd", "--raw", "thd.raw", "--node", "v(bus)", "--f0", "35e6", "--periods", "35",
                "--current", "ivdd35_mapp", "i(vdd)", "--current", "ivss35_mapp", "i(vss)", *extra,
                run_folder=tmp_path)


def test_supply_currents_at_f0(tmp_path):
    for vdd_amplitude, vss_amplitude in ((0.335e-3, 0.35e-3), (0.5e-3, 0.12e-3)):
        write_supply(tmp_path / "thd.raw", vdd_amplitude, vss_amplitude)
        result = figures(supply_run(tmp_path))
        assert result["ivdd35_mapp"] == pytest.approx(2e3 * vdd_amplitude, rel=1e-4)
        assert result["ivss35_mapp"] == pytest.approx(2e3 * vss_amplitude, rel=1e-4)
        assert result["vpp_v"] == pytest.approx(1.0, rel=1e-4)


def test_supply_current_missing_fails(tmp_path):
    write_tone(tmp_path / "thd.raw")
    assert_fails(supply_run(tmp_path), "has no vector i(vdd)")


def write_overload(path, tail, tau, stop=3e-6, step=1e-10, start=1.2e-6, rest=2.27):
    # five periods of 35 mhz, then an exponential tail back to rest
    time = step * np.arange(round(1.0e-6 / step), round(stop / step) + 1)
    end = start + 5 / F0
    burst = (time >= start) & (time <= end)
    bus = np.full(time.size, rest)
    bus[burst] += np.where(np.sin(2 * np.pi * F0 * (time[burst] - start)) > 0, 1.03, -1.05) \
        * np.abs(np.sin(2 * np.pi * F0 * (time[burst] - start)))
    after = time > end
    bus[after] += tail * np.exp(-(time[after] - end) / tau)
    tia_in = np.full(time.size, 1.217)
    tia_in[burst] += np.where(bus[burst] > rest, 0.48, -0.31) * np.abs(bus[burst] - rest)
    write_binary_raw(path, "Transient Analysis (linearized)", ["time", "v(xdut.tia_in)", "v(bus)"],
                     [time, tia_in, bus])


def overload_run(tmp_path):
    return post("overload", "--raw", "overload.raw", "--node", "v(bus)", "--input", "v(xdut.tia_in)",
                "--start", "1.2e-6", "--f0", "35e6", "--cycles", "5", run_folder=tmp_path)


def test_overload_settling_from_the_end_of_the_burst(tmp_path):
    # a tail of a0 exp(-t/tau) enters a band of b at tau ln(a0/b)
    for tail in (0.3, -0.3):
        write_overload(tmp_path / "overload.raw", tail, tau=8e-9)
        result = figures(overload_run(tmp_path))
        assert result["overload_ns"] == pytest.approx(8 * np.log(30), abs=0.02)
        assert result["settle_1mv_ns"] == pytest.approx(8 * np.log(300), abs=0.02)
        assert result["bus_rest_v"] == pytest.approx(2.27, abs=1e-9)


def test_overload_extremes_during_the_burst(tmp_path):
    # the tail falls below the burst's own minimum, which is not counted
    write_overload(tmp_path / "overload.raw", -1.2, tau=8e-9)
    result = figures(overload_run(tmp_path))
    assert result["bus_max_v"] == pytest.approx(2.27 + 1.03, abs=1e-4)
    assert result["bus_min_v"] == pytest.approx(2.27 - 1.05, abs=1e-4)
    assert result["tia_in_max_v"] == pytest.approx(1.217 + 0.48 * 1.03, abs=1e-4)
    assert result["tia_in_min_v"] == pytest.approx(1.217 - 0.31 * 1.05, abs=1e-4)


def test_overload_without_a_resting_level_fails(tmp_path):
    write_overload(tmp_path / "overload.raw", 0.3, tau=8e-9)
    plot = read_raw(tmp_path / "overload.raw")[0]
    time = plot["time"]
    bus = plot["v(bus)"] + np.where(time < 1.2e-6, 0.5e-3 * (time - 1.0e-6) / 0.2e-6, 0.5e-3)
    write_binary_raw(tmp_path / "overload.raw", "Transient Analysis (linearized)",
                     ["time", "v(xdut.tia_in)", "v(bus)"], [time, plot["v(xdut.tia_in)"], bus])
    assert_fails(overload_run(tmp_path), "has no resting level")


def test_overload_that_never_settles_fails(tmp_path):
    write_overload(tmp_path / "overload.raw", 0.3, tau=2e-6)
    assert_fails(overload_run(tmp_path), "still more than")


def test_overload_settled_too_late_in_the_record_fails(tmp_path):
    # the 1 mv band is entered 0.1 us before the record ends, short of the hold
    tau = (3e-6 - 1.2e-6 - 5 / F0 - 0.1e-6) / np.log(300)
    write_overload(tmp_path / "overload.raw", 0.3, tau=tau)
    assert_fails(overload_run(tmp_path), "short of the 500 ns")


def test_overload_record_ending_in_the_burst_fails(tmp_path):
    write_overload(tmp_path / "overload.raw", 0.3, tau=8e-9, stop=1.3e-6)
    assert_fails(overload_run(tmp_path), "does not cover")


def test_overload_missing_raw_fails(tmp_path):
    assert_fails(overload_run(tmp_path), "no such raw file")


def test_overload_truncated_raw_fails(tmp_path):
    write_overload(tmp_path / "overload.raw", 0.3, tau=8e-9)
    content = (tmp_path / "overload.raw").read_bytes()
    (tmp_path / "overload.raw").write_bytes(content[:-1000])
    assert_fails(overload_run(tmp_path), "is truncated")
