import numpy as np
import pytest

from navduo import plots


def test_state_runs_count_the_words_of_each_state():
    states = [0, 0, 1, 1, 1, 3, 8]
    assert plots.state_runs(states) == [(0, 0, 2), (1, 2, 3), (3, 5, 1), (8, 6, 1)]
    assert plots.state_runs(states[::-1]) == [(8, 0, 1), (3, 1, 1), (1, 2, 3), (0, 5, 2)]


def test_state_runs_keep_a_return_to_an_earlier_state():
    assert plots.state_runs(np.array([2, 2, 3, 2])) == [(2, 0, 2), (3, 2, 1), (2, 3, 1)]


def test_state_runs_fail_on_an_empty_trace():
    with pytest.raises(ValueError):
        plots.state_runs([])


def test_missing_corner_fails():
    with pytest.raises(FileNotFoundError):
        plots.corner_params("nokit")
