import numpy as np
import pytest

from subvolt.wrdata import falls, load_pairs


def test_every_fall_is_counted_and_interpolated_without_arming():
    time = np.arange(8.0)
    signal = np.array([1.0, 0.0, 1.0, 0.5, 0.0, 1.0, 1.0, 0.25])
    assert falls(time, signal, 0.5) == pytest.approx([0.5, 3.0, 6.666667], rel=1e-6)
    assert falls(time, -signal, -0.5) == pytest.approx([1.5, 4.5], rel=1e-6)


def test_pairs_need_a_time_column_before_each_vector(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    time, columns = load_pairs(path, ("a", "b"), FileNotFoundError, ValueError)
    assert list(time) == [0, 1] and list(columns["b"]) == [2, 4]
    with pytest.raises(ValueError):
        load_pairs(path, ("a", "b", "c"), FileNotFoundError, ValueError)
    with pytest.raises(FileNotFoundError):
        load_pairs(tmp_path / "absent.txt", ("a",), FileNotFoundError, ValueError)
