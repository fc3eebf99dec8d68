import pytest

from spurfree.mismatch import MismatchError, samples, summary

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_samples_in_order_and_nominal_left_out(tmp_path):
    path = write(tmp_path, [
        "thd,ss,-39.0,dBc,extracted",
        "thd_mismatch,ss sample 2,-38.5,dBc,extracted",
        "thd_mismatch,ss sample 1,-40.1,dBc,extracted",
        "thd_mismatch,ff sample 1,-41.0,dBc,extracted",
        "zt35_mismatch,ss sample 1,61.2,dBOhm,extracted",
    ])
    assert samples(path, "thd_mismatch", "ss") == [-40.1, -38.5]


@pytest.mark.parametrize("values", [[-40.0, -37.0, -41.0], [-41.0, -37.0, -40.0]])
def test_worst_thd_is_highest_in_either_order(values):
    result = summary(values, higher_is_worse=True)
    assert result["worst"] == -37.0
    assert values[result["worst_sample"] - 1] == -37.0


def test_mean_and_sigma_of_known_set():
    result = summary([1.0, 3.0], higher_is_worse=None)
    assert result["mean"] == pytest.approx(2.0)
    assert result["sigma"] == pytest.approx(2 ** 0.5)
    assert "worst" not in result
    assert (result["least"], result["greatest"]) == (1.0, 3.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="missing"):
        samples(tmp_path / "values.csv", "thd_mismatch", "ss")


def test_too_few_samples_fail(tmp_path):
    path = write(tmp_path, ["thd_mismatch,ss sample 1,-40.0,dBc,extracted"])
    with pytest.raises(MismatchError, match="1 samples"):
        samples(path, "thd_mismatch", "ss")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, ["thd_mismatch,ss sample 1,nan,dBc,extracted", "thd_mismatch,ss sample 2,-40,dBc,x"])
    with pytest.raises(ValueError, match="cannot rank"):
        summary(samples(path, "thd_mismatch", "ss"), higher_is_worse=True)
