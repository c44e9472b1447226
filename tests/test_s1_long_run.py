import importlib.util
import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("s1_long_run", ROOT / "bench" / "review" / "s1_long_run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


s1 = load_bench()


def test_committed_drive_matches_its_generator():
    assert s1.STIMULUS.read_text() == s1.stimulus()
    assert s1.STIMULUS.read_text().startswith("* far-end drive of s1_long_run.sp, written by")


def test_drive_is_zero_for_a_one_and_two_for_a_zero():
    bits = np.array([1, 0, 0], dtype=np.uint8)
    stop = s1.START + 3 * s1.BACK_UI
    words = s1.drive_lines(bits, stop)[0].split("pwl(")[1].rstrip(")").split()
    times, levels = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    middle = s1.START + (np.arange(3) + 0.5) * s1.BACK_UI
    assert list(np.interp(middle, times, levels)) == [0.0, 2.0, 2.0]
    assert np.interp(s1.START / 2, times, levels) == 1.0
