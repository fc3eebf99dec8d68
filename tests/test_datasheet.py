import pytest

from spurfree import datasheet


def test_worst_of_a_max_row_in_both_orders():
    row = {"name": "thd", "max": -36}
    for found in ([("tt", -42.6), ("ff", -38.3)], [("ff", -38.3), ("tt", -42.6)]):
        assert datasheet.judge(row, found) == (-38.3, "ff", pytest.approx(2.3))


def test_worst_of_a_min_row_in_both_orders():
    row = {"name": "f3db", "min": 60}
    for found in ([("tt", 80.2), ("ss", 77.2)], [("ss", 77.2), ("tt", 80.2)]):
        assert datasheet.judge(row, found) == (77.2, "ss", pytest.approx(17.2))


def test_worst_of_a_window_is_the_nearer_edge():
    row = {"name": "zt35", "min": 57.5, "max": 62.5}
    high = [("tt", 60.4), ("ss", 62.0), ("ff", 59.2)]
    assert datasheet.judge(row, high) == (62.0, "ss", pytest.approx(0.5))
    low = [("ss", 61.4), ("ff", 57.9), ("tt", 60.4)]
    assert datasheet.judge(row, low) == (57.9, "ff", pytest.approx(0.4))


def test_a_miss_has_a_negative_margin():
    value, where, margin = datasheet.judge({"name": "thd_model", "max": -46}, [("ss", -37.2)])
    assert margin == pytest.approx(-8.8)


def test_row_without_limit_or_values():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.judge({"name": "x"}, [("tt", 1.0)])
    with pytest.raises(ValueError):
        datasheet.judge({"name": "x", "max": 1}, [])


def test_limit_and_description():
    assert datasheet.limit_text({"min": 57.5, "max": 62.5}) == "57.5 to 62.5"
    assert datasheet.limit_text({"max": -36}) == "≤ -36"
    assert datasheet.description({"about": "upper -3 dB frequency (extracted core)"}) == "upper -3 dB frequency"


def test_simple_table():
    text = datasheet.table(("Pin", "Use"), [("bus", "column bus"), ("iref", "bias")])
    assert text.splitlines() == [
        "====  ==========",
        "Pin   Use",
        "====  ==========",
        "bus   column bus",
        "iref  bias",
        "====  ==========",
    ]


def test_what_caught_a_fault():
    item = {"name": "series_switch_bandwidth", "status": "pass",
            "text": "caught by spec:f3db: 7.548935 MHz (at least 60) at ss; 3 values from 7.5489 to 8.7014"}
    assert datasheet.caught_by(item) == "spec:f3db"
    assert datasheet.caught_by({"name": "rf", "status": "pass", "text": "caught by lvs"}) == "lvs"
    assert datasheet.caught_by({"name": "x", "status": "fail", "text": "passed"}) == "not caught (fail)"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.caught_by({"name": "x", "status": "pass", "text": "something else"})


# the signoff run's bench logs

def test_printed_reads_meas_and_print_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(
        "Circuit: supply\n"
        "psr1_db             =  -4.012345e+01\n"
        "psr_band_grid_db    =  -2.812000e+01 at=  5.100000e+07\n"
        "zt35_db = 6.07e+01,0.000000e+00\n"
        "psr1_db = -4.01234e+01\n"
        "gnd_db = failed\n"
    )
    found = datasheet.printed(log)
    assert datasheet.one(found, "psr1_db", "supply") == pytest.approx(-40.1234)
    assert datasheet.one(found, "psr_band_grid_db", "supply") == pytest.approx(-28.12)
    assert datasheet.one(found, "zt35_db", "supply") == pytest.approx(60.7)
    with pytest.raises(datasheet.DatasheetError, match="without a number"):
        datasheet.one(found, "gnd_db", "supply")
    with pytest.raises(datasheet.DatasheetError, match="printed no psr52_db"):
        datasheet.one(found, "psr52_db", "supply")


def test_a_name_printed_twice_must_agree():
    with pytest.raises(datasheet.DatasheetError, match="2 different values"):
        datasheet.one({"psr35_db": [-31.0, -30.0]}, "psr35_db", "supply")


ROWS = [
    {"name": "thd", "figure": "thd.thd_dbc", "max": -36, "unit": "dBc", "about": "THD at 35 MHz (transistors)"},
    {"name": "thd_mismatch", "figure": "thd.thd_dbc", "max": -36, "unit": "dBc", "about": "THD over mismatch",
     "samples": 8},
    {"name": "wake", "figure": "powerdown.wake_us", "max": 5, "unit": "us", "about": "wake-up (transistors)"},
    {"name": "psr35", "figure": "supply.psr35_db", "max": -20, "unit": "dB", "about": "vdd to the bus at 35 MHz"},
    {"name": "psr_band", "figure": "supply.psr_band_db", "max": -20, "unit": "dB", "about": "vdd to the bus in band"},
    {"name": "overload_ns", "figure": "overload.overload_ns", "max": 100, "unit": "ns", "about": "overload recovery"},
    {"name": "crosstalk_disabled", "figure": "crosstalk.crosstalk_db", "max": -60, "unit": "dB",
     "about": "crosstalk from a disabled channel"},
    {"name": "thd_model", "figure": "model.thd_dbc", "max": -46, "unit": "dBc", "about": "THD of the model"},
]

# tt, ss and ff unequal everywhere, so a swapped corner or figure shows
ROW_VALUES = {
    "thd": (-47.6, -43.4, -41.3),
    "wake": (3.05, 3.35, 2.80),
    "psr35": (-31.5, -30.2, -29.4),
    "psr_band": (-27.6, -26.1, -27.0),
    "overload_ns": (41.0, 56.0, 38.0),
    "crosstalk_disabled": (-72.5, -70.5, -71.5),
    "thd_model": (-45.98, -39.99, -44.85),
}

PRINTED = {
    "supply": {"psr1_db": (-40.1, -40.6, -39.7), "psr17_db": (-33.1, -33.6, -32.7), "psr35_db": (-31.5, -30.2, -29.4),
               "psr52_db": (-29.1, -28.2, -27.3), "psr_band_db": (-27.6, -26.1, -27.0),
               "psr35_input_db": (-91.2, -92.3, -89.4), "gnd_db": (-12.1, -13.2, -11.3),
               "gnd_local_db": (-45.1, -46.2, -44.3)},
    "thd": {"thd_dbc": (-47.6, -43.4, -41.3), "ivdd35_mapp": (1.21, 1.32, 1.43), "ivss35_mapp": (0.91, 0.82, 0.73)},
    "overload": {"overload_ns": (41.0, 56.0, 38.0), "settle_1mv_ns": (81.0, 92.0, 73.0),
                 "tia_in_max_v": (1.61, 1.52, 1.73), "tia_in_min_v": (0.71, 0.62, 0.83),
                 "bus_max_v": (2.61, 2.52, 2.73), "bus_min_v": (0.41, 0.32, 0.53)},
    "crosstalk": {"crosstalk_db": (-72.5, -70.5, -71.5)},
}


def write_run(folder, row_values=ROW_VALUES, printed=PRINTED, netlist="configured"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for name, found in row_values.items():
        lines += [f"{name},{corner},{value},,{netlist}" for corner, value in zip(datasheet.CORNERS, found)]
    lines += [f"thd_mismatch,tt sample {sample},-46.0,dBc,{netlist}" for sample in range(1, 9)]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for bench, figures in printed.items():
        for index, corner in enumerate(datasheet.CORNERS):
            place = spec / bench / corner
            place.mkdir(parents=True)
            text = "".join(f"{name:<20}=  {found[index]:e}\n" for name, found in figures.items())
            (place / ("post.log" if bench == "thd" else "run.log")).write_text(text)
    return datasheet.SignoffRun(folder, ROWS)


def table_line(text, label):
    line = next(line for line in text.splitlines() if line.startswith(label + "  "))
    return line[len(label):].split()


def test_neighbours_print_every_figure_at_its_corner(tmp_path):
    text = "\n".join(datasheet.neighbours(write_run(tmp_path)))
    assert table_line(text, "vdd to the bus at 52.5 MHz") == ["−29.1", "−28.2", "−27.3", "dB"]
    assert table_line(text, "vdd at 35 MHz, referred to the input") == ["−91.2", "−92.3", "−89.4", "dB(A/V)"]
    assert table_line(text, "vss moved against the elements' return") == ["−12.1", "−13.2", "−11.3", "dB"]
    assert table_line(text, "elements returned to vss") == ["−45.1", "−46.2", "−44.3", "dB"]
    assert table_line(text, "35 MHz current in vdd") == ["1.21", "1.32", "1.43", "mA", "pp"]
    assert table_line(text, "35 MHz current in vss") == ["0.910", "0.820", "0.730", "mA", "pp"]
    assert table_line(text, "bus within 1 mV of rest after the burst") == ["81.0", "92.0", "73.0", "ns"]
    assert table_line(text, "lowest tia_in") == ["0.710", "0.620", "0.830", "V"]
    assert table_line(text, "highest bus") == ["2.61", "2.52", "2.73", "V"]
    assert table_line(text, "crosstalk onto the bus") == ["−72.5", "−70.5", "−71.5", "dB"]
    assert table_line(text, "vdd to the bus in band") == ["≤", "-20", "−26.1", "ss", "6.10", "dB"]
    assert table_line(text, "overload recovery") == ["≤", "100", "56.0", "ss", "44.0", "ns"]
    assert table_line(text, "crosstalk from a disabled channel") == ["≤", "-60", "−70.5", "ss", "10.5", "dB"]
    assert "on the extracted layout" in text


def test_a_figure_with_a_row_comes_from_the_row(tmp_path):
    printed = {**PRINTED, "supply": {**PRINTED["supply"], "psr35_db": (-1.0, -2.0, -3.0)}}
    run = write_run(tmp_path, printed=printed)
    found, row = run.figure("supply.psr35_db")
    assert (found, row["name"]) == ([-31.5, -30.2, -29.4], "psr35")
    found, row = run.figure("thd.thd_dbc")
    assert (found, row["name"]) == ([-47.6, -43.4, -41.3], "thd")
    assert run.figure("supply.psr52_db") == ([-29.1, -28.2, -27.3], None)


def test_the_schematic_is_named_as_the_source(tmp_path):
    run = write_run(tmp_path, netlist="schematic")
    assert run.source("psr35") == "schematic"
    assert run.source("thd_model") == "model of the schematic"
    assert "on the schematic" in "\n".join(datasheet.neighbours(run))


# the figures that no row gives, which the sections read from the benches' logs
FIGURES = [(bench, name) for bench, figures in PRINTED.items() for name in figures
           if not any(row["figure"] == f"{bench}.{name}" for row in ROWS)]


@pytest.mark.parametrize("bench, name", FIGURES)
def test_a_run_without_a_figure_fails(tmp_path, bench, name):
    run = write_run(tmp_path)
    log = tmp_path / "spec" / bench / "ss" / ("post.log" if bench == "thd" else "run.log")
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(name + " ")))
    with pytest.raises(datasheet.DatasheetError, match=f"ss .*printed no {name}"):
        datasheet.neighbours(run)


def test_a_garbled_figure_fails(tmp_path):
    run = write_run(tmp_path)
    log = tmp_path / "spec" / "thd" / "ff" / "post.log"
    log.write_text(log.read_text().replace("ivss35_mapp         =  7.300000e-01", "ivss35_mapp = nan"))
    with pytest.raises(datasheet.DatasheetError, match="ivss35_mapp without a number"):
        datasheet.neighbours(run)


@pytest.mark.parametrize("name", ["psr35", "psr_band", "overload_ns", "crosstalk_disabled"])
def test_a_run_without_a_row_fails(tmp_path, name):
    row_values = {key: value for key, value in ROW_VALUES.items() if key != name}
    with pytest.raises(datasheet.DatasheetError, match=name):
        datasheet.neighbours(write_run(tmp_path, row_values=row_values))


def test_a_configuration_without_a_row_fails(tmp_path):
    run = write_run(tmp_path)
    run.rows = [row for row in ROWS if row["name"] != "crosstalk_disabled"]
    with pytest.raises(datasheet.DatasheetError, match="no row crosstalk_disabled"):
        datasheet.neighbours(run)


def test_a_row_missing_at_one_corner_fails(tmp_path):
    run = write_run(tmp_path)
    run.measured["psr35"] = [place for place in run.measured["psr35"] if place[0] != "ff"]
    with pytest.raises(datasheet.DatasheetError, match="psr35 has 0 values at ff"):
        datasheet.neighbours(run)


def test_a_missing_bench_folder_fails(tmp_path):
    run = write_run(tmp_path)
    for log in (tmp_path / "spec" / "overload" / "tt").iterdir():
        log.unlink()
    with pytest.raises(datasheet.DatasheetError, match="lacks the overload bench at tt"):
        datasheet.neighbours(run)


# the model against the transistors

def test_comparison_names_the_run_of_every_line(tmp_path):
    run = write_run(tmp_path)
    keys = {key for _, key, _, _ in datasheet.COMPARISON}
    figures = {corner: {key: [float(index + 1)] for key in keys} for index, corner in enumerate(datasheet.CORNERS)}
    lines = {line[0]: line[1:] for line in datasheet.comparison(run, figures)}
    transient = ("−47.60", "−43.40", "−41.30", "dBc", "signoff run, row thd")
    assert lines["THD at 1 Vpp, channel transient"] == transient
    assert lines["THD at 1 Vpp, long record of the model"][-1] == "signoff run, row thd_model"
    assert lines["spur-free dynamic range, long record"] == ("1.000", "2.000", "3.000", "dB", "make model")


def test_worst_corner_in_both_orders():
    assert datasheet.worst_corner([-45.98, -39.99, -44.85]) == "ss"
    assert datasheet.worst_corner([-39.99, -45.98, -44.85]) == "tt"
    assert datasheet.worst_corner([-47.6, -43.4, -41.3]) == "ff"


def test_ranking_is_told_only_where_it_differs():
    sentence = datasheet.ranking([-45.98, -39.99, -44.85], [-47.6, -43.4, -41.3])
    assert "worst at ss and the transistors' at ff" in sentence
    assert datasheet.ranking([-47.0, -44.0, -41.0], [-47.6, -43.4, -41.3]) == ""


def test_distortion_markers_sit_at_the_transistors_thd(tmp_path, monkeypatch):
    kept = {}
    monkeypatch.setattr(datasheet, "save", lambda figure, path: kept.setdefault("figure", figure))
    sweep = [{"vpp": vpp, "thd_dbc": -50 + 5 * vpp, "hd2_dbc": -52 + 5 * vpp, "hd3_dbc": -60 + 5 * vpp}
             for vpp in (0.5, 1.0, 1.5)]
    datasheet.plot_distortion({corner: {"sweep": sweep} for corner in datasheet.CORNERS}, [-47.6, -43.4, -41.3],
                              tmp_path / "distortion.png")
    markers = {line.get_label(): (list(line.get_xdata()), list(line.get_ydata()))
               for line in kept["figure"].axes[0].get_lines() if "extracted layout" in line.get_label()}
    assert markers == {
        "THD tt, extracted layout (signoff run, thd row)": ([1.0], [-47.6]),
        "THD ss, extracted layout (signoff run, thd row)": ([1.0], [-43.4]),
        "THD ff, extracted layout (signoff run, thd row)": ([1.0], [-41.3]),
    }
