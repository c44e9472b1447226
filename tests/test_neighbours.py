import re

import numpy as np
import pytest

from navduo import neighbours


def test_levels_and_spikes():
    times, current = neighbours.waveform(20e-9, 1)
    # between spikes the current sits at 20 mA plus or minus 2 mA
    quiet = (np.mod(times, 125e-12) > 30e-12) & (np.mod(times, 500e-12) > 40e-12)
    levels = np.unique(np.round(current[quiet] * 1e3, 6))
    assert set(levels) <= {18.0, 22.0}
    assert len(levels) == 2
    peaks = times[current > current[quiet].max() + 5e-3]
    assert np.allclose(np.mod(peaks, 125e-12), 12.5e-12, atol=1e-15)
    assert current.max() == pytest.approx(32e-3, abs=1e-6)


def test_neighbours_differ_and_repeat():
    _, first = neighbours.waveform(10e-9, 1)
    _, second = neighbours.waveform(10e-9, 2)
    _, again = neighbours.waveform(10e-9, 1)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, second)


def test_source_lines_are_one_pwl():
    lines = neighbours.source_lines("inb1", "a", "b", 2e-9, 1)
    assert lines[0].startswith("inb1 a b pwl(")
    assert lines[-1] == "+ )"
    values = " ".join(lines[1:-1]).replace("+", "").split()
    assert len(values) % 2 == 0


def timed_points(lines):
    text = " ".join(line.lstrip("+ ") for line in lines)
    match = re.fullmatch(r"\S+ \S+ \S+ i=pwl\(time ,(.*)\)", text)
    assert match, text[:80]
    values = np.array([float(item) for item in match.group(1).split(",")])
    return values[0::2], values[1::2]


def test_source_without_breakpoints_keeps_every_point():
    times, current = neighbours.waveform(2e-9, 2)
    lines = neighbours.source_lines("inb2", "a", "b", 2e-9, 2, breakpoints=False)
    assert lines[0] == "bnb2 a b i=pwl(time"
    assert lines[-1] == "+ )"
    got_times, got_current = timed_points(lines)
    assert np.allclose(got_times, times, rtol=0, atol=1e-17)
    assert np.allclose(got_current, current, rtol=1e-5, atol=0)


@pytest.mark.parametrize("name, times", [
    ("inb1", [0.0, 1e-12]),
    ("bnb1", [0.0, 0.0]),
    ("bnb1", [1e-12, 0.0]),
    ("bnb1", [0.0]),
])
def test_timed_lines_refuse_a_bad_name_or_times(name, times):
    with pytest.raises(ValueError):
        neighbours.timed_lines(name, "a", "b", times, [0.0] * len(times))
