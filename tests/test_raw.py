import numpy as np
import pytest

from measure.raw import RawError, drop_repeated_times, read_columns


def test_repeated_time_keeps_the_last_row():
    data = np.array([[0.0, 1.0], [1.0, 2.0], [1.0, 3.0], [1.0, 4.0], [2.0, 5.0]])
    kept = drop_repeated_times(data)
    assert kept[:, 0].tolist() == [0.0, 1.0, 2.0]
    assert kept[:, 1].tolist() == [1.0, 4.0, 5.0]


def test_time_going_back_fails():
    with pytest.raises(RawError):
        drop_repeated_times(np.array([[0.0, 1.0], [2.0, 2.0], [1.0, 3.0]]))


def test_short_record_fails():
    with pytest.raises(RawError):
        drop_repeated_times(np.array([[0.0, 1.0]]))


def test_wrdata_columns(tmp_path):
    path = tmp_path / "record.dat"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    data = read_columns(path, 4)
    assert data.shape == (2, 4) and data[1, 3] == 2.5
    with pytest.raises(RawError):
        read_columns(path, 6)
    path.write_text(" 0.0 1.0 0.0\n 1e-9 garbled 1e-9\n")
    with pytest.raises(RawError):
        read_columns(path, 3)
    with pytest.raises(RawError):
        read_columns(tmp_path / "missing.dat")
