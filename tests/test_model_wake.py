import numpy as np
import pytest

from navduo.model import wake
from navduo.model.pulses import ParameterError

STEP = 50e-12
WORD = 2e-9
PER_WORD = int(WORD / STEP)


def ramp(words_to_final):
    times = np.arange(12 * PER_WORD) * STEP
    return np.clip(times / (words_to_final * WORD), 0, 1)


def test_words_until_the_current_stays_inside_the_window():
    share = ramp(5)
    margins = wake.word_margins(share, STEP, WORD, (0.7, 1.5))
    # word 3 ends at 0.8 but starts at 0.6, so word 4 is the first whole word inside
    assert list(margins > 0).index(True) == 4
    assert wake.wake_words(margins, share, STEP, WORD) == (4, True)


def test_an_overshoot_counts_as_well_as_a_shortfall():
    share = np.ones(12 * PER_WORD)
    share[6 * PER_WORD:7 * PER_WORD] = 1.6
    margins = wake.word_margins(share, STEP, WORD, (0.7, 1.5))
    assert wake.wake_words(margins, share, STEP, WORD) == (7, True)
    share[6 * PER_WORD:7 * PER_WORD] = 0.5
    margins = wake.word_margins(share, STEP, WORD, (0.7, 1.5))
    assert wake.wake_words(margins, share, STEP, WORD) == (7, True)


def test_unsettled_run_gives_a_lower_bound():
    share = ramp(30)
    margins = wake.word_margins(share, STEP, WORD, (0.3, 1.5))
    assert wake.wake_words(margins, share, STEP, WORD) == (12, False)


def test_closed_eye_fails_every_word():
    share = ramp(2)
    margins = wake.word_margins(share, STEP, WORD, None)
    assert wake.wake_words(margins, share, STEP, WORD) == (12, False)


def test_garbled_settling_fails():
    with pytest.raises(ParameterError):
        wake.current_share({"settling_current_ma": [1.0, 2.0], "settling_step_ps": 50})
    with pytest.raises(ParameterError):
        wake.current_share({"settling_current_ma": [1.0, np.nan], "settling_final_ma": 8.0,
                            "settling_step_ps": 50, "settling_word_ps": 2000})
    with pytest.raises(ParameterError):
        wake.word_margins(np.ones(10), STEP, WORD, (0.7, 1.5))
