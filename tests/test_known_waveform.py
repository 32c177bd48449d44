import numpy as np
import pytest

from akimbo_pipe.waveform import read_wrdata, value_at

# time, then one column a vector, as wrdata writes with wr_singlescale
TABLE = """\
 0.000000000e+00  1.000000000e+00  2.000000000e+00  3.000000000e+00
 1.000000000e-09  1.100000000e+00  2.200000000e+00  3.300000000e+00

 2.000000000e-09  1.200000000e+00  2.400000000e+00  3.600000000e+00
"""


def test_each_vector_reads_its_own_column(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(TABLE)
    columns = read_wrdata(path, ["a", "b", "c"])
    assert set(columns) == {"time", "a", "b", "c"}
    assert columns["time"] == pytest.approx([0.0, 1e-9, 2e-9], abs=1e-15)
    assert columns["a"] == pytest.approx([1.0, 1.1, 1.2])
    assert columns["b"] == pytest.approx([2.0, 2.2, 2.4])
    assert columns["c"] == pytest.approx([3.0, 3.3, 3.6])


def test_values_between_samples_are_interpolated():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, -2.0])
    assert value_at(time, values, [0.25, 2.0, 3.0]) == pytest.approx([0.5, 0.0, -2.0])


@pytest.mark.parametrize("instant", [-0.01, 3.01])
def test_an_instant_outside_the_record_fails(instant):
    with pytest.raises(ValueError):
        value_at(np.array([0.0, 1.0, 3.0]), np.array([0.0, 2.0, -2.0]), [1.0, instant])


@pytest.mark.parametrize("text", [
    TABLE.replace("2.200000000e+00", "2.2x"),
    TABLE.replace(" 3.300000000e+00\n", "\n"),
    TABLE + " 3.0e-09 1.3 2.6 3.9 4.0\n",
    "",
    "\n\n",
])
def test_a_garbled_or_empty_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["a", "b", "c"])


def test_a_vector_that_was_not_written_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(TABLE)
    with pytest.raises(ValueError):
        read_wrdata(path, ["a", "b", "c", "d"])


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["a"])
