import numpy as np
import pytest

from measure import read_columns, sample_bits


def test_read_two_pairs(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    time, (first, second) = read_columns(path, 2)
    assert list(time) == [0.0, 1e-9]
    assert list(first) == [1.0, 1.5] and list(second) == [2.0, 2.5]


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_columns(tmp_path / "absent.txt", 1)


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0.0 1.0\n1e-9 nonsense\n")
    with pytest.raises(ValueError, match="not a row of numbers"):
        read_columns(path, 1)
    path.write_text("0.0 1.0 3.0\n1e-9 1.0 3.0\n")
    with pytest.raises(ValueError, match="expected 2"):
        read_columns(path, 1)


def test_bits_sampled_between_edges():
    period = 15.625e-9
    pattern = [1, 0, 0, 1, 1, 0]
    time = np.linspace(0, period * len(pattern), 6001)
    value = np.array([1.8 * pattern[min(int(t / period), len(pattern) - 1)] for t in time])
    bits = sample_bits(time, value, 0.75 * period, period, len(pattern), 0.9)
    assert list(bits) == pattern


def test_sampling_outside_the_record_is_refused():
    time = np.linspace(0, 1e-7, 101)
    with pytest.raises(ValueError, match="outside"):
        sample_bits(time, np.zeros_like(time), 0.0, 15.625e-9, 10, 0.9)
