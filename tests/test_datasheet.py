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
